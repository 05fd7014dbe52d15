Run times
=========

This page is written by ``python3 -m measure.runtimes`` from the run folders of
one ``signoff run`` (CI run of commit b6eabf3 (.ci/run in a fresh clone, 2026-12-21)). Each run is one single-threaded process
(ngspice, and for the model ngspice then Icarus, for the encoder Icarus, for the
flow OpenROAD on one core), and signoff ran eight at a time on eight cores, so
the seconds from a run's launch to its last log line stand for its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
     - Mismatch samples
   * - channel_settling
     - 263
     - 
     - 
     - 262
     - 
     - 
   * - clocks
     - 61
     - 56
     - 52
     - 53
     - 54
     - 
   * - common_mode
     - 149
     - 137
     - 151
     - 156
     - 152
     - 
   * - common_mode_swing
     - 105
     - 109
     - 104
     - 113
     - 107
     - 
   * - encoder
     - 1
     - 
     - 
     - 
     - 
     - 
   * - flow
     - 244
     - 
     - 
     - 
     - 
     - 
   * - gain_swing
     - 4
     - 4
     - 4
     - 4
     - 3
     - 
   * - loop
     - 327
     - 259
     - 283
     - 318
     - 280
     - 
   * - model
     - 1458
     - 1472
     - 1391
     - 1484
     - 1414
     - 
   * - noise
     - 20 (temp 85)
     - 20 (temp 85)
     - 20 (temp 85)
     - 24 (temp 85)
     - 22 (temp 85)
     - 
   * - offset
     - 9
     - 11
     - 9
     - 11
     - 11
     - 30 runs, 7 to 23
   * - residue
     - 738
     - 710
     - 742
     - 745
     - 718
     - 10 runs, 722 to 782
   * - residue_drift
     - 
     - 
     - 
     - 
     - 
     - 20 runs, 303 to 480
   * - residue_supply
     - 614
     - 
     - 
     - 600
     - 
     - 
   * - supply
     - 79
     - 
     - 
     - 
     - 
     - 
   * - tgate
     - 1
     - 1
     - 0
     - 1
     - 0
     - 
   * - thresholds
     - 760
     - 318
     - 307
     - 340
     - 274
     - 10 runs, 271 to 303
   * - trim_dac
     - 
     - 
     - 
     - 
     - 
     - 10 runs, 6 to 7

The runs add up to 611.1 minutes of simulation.
