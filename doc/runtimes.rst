Run times
=========

This page is written by ``python3 -m measure.runtimes`` from the run folders of
one ``signoff run`` (CI run of commit 573989d (.ci/run in a fresh clone, 2026-12-21)). Each run is one single-threaded process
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
   * - clocks
     - 53
     - 52
     - 51
     - 49
     - 48
     - 
   * - common_mode
     - 103
     - 105
     - 101
     - 108
     - 105
     - 
   * - common_mode_swing
     - 96
     - 90
     - 105
     - 108
     - 101
     - 
   * - encoder
     - 1
     - 
     - 
     - 
     - 
     - 
   * - flow
     - 239
     - 
     - 
     - 
     - 
     - 
   * - gain_swing
     - 4
     - 3
     - 3
     - 3
     - 3
     - 
   * - loop
     - 227
     - 212
     - 193
     - 204
     - 180
     - 
   * - model
     - 1185
     - 1151
     - 1129
     - 1184
     - 1095
     - 
   * - noise
     - 7 (temp 85)
     - 7 (temp 85)
     - 7 (temp 85)
     - 14 (temp 85)
     - 7 (temp 85)
     - 
   * - offset
     - 3
     - 4
     - 2
     - 2
     - 2
     - 30 runs, 3 to 6
   * - residue
     - 524
     - 522
     - 522
     - 531
     - 506
     - 10 runs, 535 to 578
   * - residue_drift
     - 
     - 
     - 
     - 
     - 
     - 20 runs, 257 to 281
   * - supply
     - 67
     - 
     - 
     - 
     - 
     - 
   * - tgate
     - 1
     - 0
     - 0
     - 0
     - 0
     - 
   * - thresholds
     - 587
     - 203
     - 200
     - 221
     - 178
     - 10 runs, 221 to 240
   * - trim_dac
     - 
     - 
     - 
     - 
     - 
     - 10 runs, 5 to 6

The runs add up to 429.4 minutes of simulation.
