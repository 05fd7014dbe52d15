# OTA: tail current moved 20 % over the corners

The tail (six pfet_01v8 fingers, L = 2) was mirrored from vbp, whose diode is the L = 0.5
unit that the second-stage loads copy. The two lengths have different threshold roll-off and
temperature slopes, so the tail ran at 43.5 uA at ff_hot and 52.8 uA at ss_cold. At ff_hot that
left the first stage short of gm and the OTA gain at 86.9 dB, on its budget.

The tail now has its own reference in the bias cell: a 10 uA L = 2 diode (w = 72 against the
fingers' 60, for 50 uA) under a cascode that copies a tail cascode finger, with its gate taken
from the cascode's drain, so the reference sees the tail's 0.19 V of vds. The n1 replica, which
copies one tail finger, hangs from the same node (vbt). Every other source still mirrors from
the L = 0.5 diode it matches.

| corner | tail before | tail now | OTA gain now |
|---|---|---|---|
| tt | | 50.2 uA | 94.5 dB |
| ss_cold | 52.8 uA | 49.3 uA | 98.2 dB |
| ss_hot | | 50.2 uA | 93.5 dB |
| ff_hot | 43.5 uA | 51.0 uA | 87.0 dB |

The new figures are from the loop bench on the schematic (`signoff sim signoff/patvel.toml
loop`, one corner at a time, with the 2.4 pF Miller capacitors). The spread is now 3.4 %. The
gain at ff_hot did not move with it, so the tail current was not what held it down. The
second stage (L = 0.5 PMOS loads at 85 C) sets it, and the residue at ff_hot stays well inside
its row, so it was left as it is.
