# Next-stage load: four units cost 40 % more run time

The benches' next stage was 1 pF a side, reset to refc in every phase 1. A real
second stage returns its bottom plates from its own DAC levels, which follow its
code, so the charge that our OTA must deliver at the start of phase 2 changes with
the code. The first cut of the new load was a half-scale copy of our MDAC: four
250 fF units a side, three of them switched to refp, refc or refn through a copy
of daclogic, fed with the next stage's code from the ideal residues.

`signoff sim signoff/patvel.toml residue --corner tt --samples 0`, with the hub's
100 ohm and 50 pF at every reference pin in all three runs (schematic with the
extracted OTA core and CMFB, commit 6edb3c5 and two scratch copies of it):

| Next-stage load | Run time | residue at tt |
|---|---|---|
| 1 pF reset to refc (the old load) | 500 s | 0.02318 %FS |
| four units, daclogic copy | 716 s | 0.02284 %FS |
| four units, selects from the bench, no logic | 655 s | 0.02241 %FS (constant code, timing only) |
| 1 pF from refp, refc or refn by the sign of the code | 525 s | 0.02525 %FS |

Most of the cost is the 28 extra transmission gates on outp and outn, not the
logic. The residue benches take about half of CI's simulation, so the four-unit
load would have added about 120 CPU minutes. The load kept is one 1 pF plate a
side returned from refp, refc or refn by the sign of the next stage's code. On
every code it moves at least the charge of the real units (one to three of four
units leave refc), so it is the stiffer of the two. The three runs moved the
residue by under 0.003 %FS. The read at the phi2a crossing sits inside the
clock edge, where a change of time steps alone has moved the tt figure by
0.0008 %FS, so the runs do not rank the loads by accuracy.
