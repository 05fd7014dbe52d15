# Model bench: the full-scale step at ss_hot still settling at the read

The first CI run on the repaired OTA (commit 989d752, both configurations in a
fresh clone) met every row but one. The model bench at ss_hot stopped with "the
output still settles at the read, 0.12 mV to go". The bench fits one time
constant to each full-scale step at code 0 and refuses a step whose last 20 ns
still move by more than 0.1 mV once scaled by that time constant.

The −0.9 V step was the slow one. 200 ns before the read it was still 16 mV
from its final value at ss_hot, against 1.5 mV for the +0.9 V step, while at tt
both were within 6 mV. The step follows a +0.9 V residue in the step run. The
Miller capacitors kept about half of that residue on o1p − o1n through phase 1
(note "Residue memory: the Miller capacitors carry the last residue through
phase 1"), so the amplification started from about 0.75 V the wrong way and
slewed over 1.65 V instead of 0.9 V. The larger pair and the L = 2 cascodes of
the fs_hot repair slowed the loop a little (tau 38 ns at ss_hot), and that was
enough to use up the margin.

The fix is the reset that the memory trace proposed: a transmission gate
(wn=1, wp=2) from o1p to o1n on ck1, in the ota wrapper. Each amplification now
starts from the common mode. The model bench at ss_hot on the fixed circuit
read an agreement of 0.00156 % FS, with a fitted memory of −9e-6 and a step fit
within 0.021 mV (`signoff sim` of the model bench at ss_hot on the circuit of
commit ab84cc3, extracted OTA core). The switch
sits between the drawn cells for now and is drawn in neither.
