# Sub-ADC: thresholds followed the input driver

The threshold bench now drives the comparators through the stage's own input
network: the sampling switches and capacitors of the MDAC, closed in phi1, with
their top plates open from phi1a and loaded by a stand-in for the OTA's input
gates (0.14 pF). With inp and inn wired straight to the six comparators, the
thresholds at tt were met at the bench's 100 ohm driver (6.5 mV worst), but the
outer ones moved from ±545 mV at 25 ohm to ±637 mV at 400 ohm. That is a shift
of 92 mV, and the worst error at 400 ohm was 75 mV, beyond the specification's
60 mV.

The cause is the gate kick of subadc-gate-kick.md. The input devices of all six
comparators take their channel charge from inp and inn as the strobe rises. The
top plates are already open, so the sampling capacitors hold almost nothing at
the input, and the charge is drawn through the driver. The input sags by about
the kick current times the driver's resistance. The taps sag by their charge
over 1.5 pF, which does not depend on the driver, and the two sags were equal
only near 100 ohm.

The sub-ADC now holds its own input. A transmission gate a side (wn=8, wp=16)
opens on ck1a together with the MDAC's top-plate switches, and the comparators
see 4.5 pF behind it, made of three of the 1.5 pF tap units. A held node carries
six input gates and a tap carries two, so the two sags match by the ratio of
the units. With 3 pF the outer thresholds sat 9 mV outside, with 4.5 pF about
2 mV inside. Between 25 and 400 ohm the thresholds at tt now move by less than
0.5 mV. The sub-ADC also samples at the same instant as the MDAC now.

The hold adds about 4 ns of tracking delay (switch on-resistance times 4.5 pF)
in phi1. For a full-scale input at 500 kHz that is about 13 mV of extra
threshold error, well inside the ±112 mV redundancy.
