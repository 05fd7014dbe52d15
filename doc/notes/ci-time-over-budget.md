# CI time: 97 minutes against the 90-minute budget

`.ci/run` in a fresh clone of commit b6eabf3 passed in 5797 s on 8 cores
(both configurations `SIGNOFF PASS`), against 4251 s for commit 573989d and a
budget of 90 minutes. The runs added up to 611 minutes of simulation, against
429 (doc/runtimes.rst of both runs), and the faults took 851 s.

## Cause

| Bench | 573989d | b6eabf3 | Change |
|---|---|---|---|
| residue, a corner | 506 to 531 s | 710 to 745 s | 100 ohm and 50 pF references, next stage from its code, decap |
| residue samples | 535 to 578 s | 722 to 782 s | the same |
| residue_drift samples | 257 to 281 s | 303 to 480 s | the same |
| model, a corner | 1095 to 1185 s | 1391 to 1484 s | four more steps in the step run, then the same stage decks |
| loop, a corner | 180 to 227 s | 259 to 327 s | references only |
| thresholds at tt | 587 s | 760 s | references only |
| residue_supply | none | 600 and 614 s | new row, tt and ff_hot |
| channel_settling | none | 262 and 263 s | new row, tt and ff_hot |

The residue deck alone at tt took 500 s with the new references and the old
load and 525 s with the present next stage, both on a machine shared with two
other runs (note "Next-stage load: four units cost 40 % more run time"), but
710 to 745 s in CI with eight runs at once. Benches whose netlists did not
change (clocks, 48 to 53 s before, 52 to 61 s now) also ran slower, so part
of the rise is the machine. The two new rows ran last, after the residue
drift samples, and held four of the eight cores for about ten minutes with
the other four idle, before the 851 s of faults.

## What is open

The run is over the 90-minute budget and under the 120-minute limit. Two
repairs are not yet tried: start the long runs (the model bench and the new
rows) ahead of the short ones, which signoff's configuration does not order
directly, and cut the residue decks' time steps in the phases where nothing is
read. Neither was run in this session.
