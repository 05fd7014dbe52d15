Run times
=========

This page is written by ``python3 -m measure.runtimes`` from the run folders of
one ``signoff run`` (CI run of commit ab84cc3 (.ci/run in a fresh clone, 2026-12-20)). Each run is one single-threaded process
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
     - 50
     - 49
     - 51
     - 51
     - 50
     - 
   * - common_mode
     - 86
     - 76
     - 79
     - 77
     - 83
     - 
   * - encoder
     - 1
     - 
     - 
     - 
     - 
     - 
   * - flow
     - 233
     - 
     - 
     - 
     - 
     - 
   * - gain_swing
     - 3
     - 3
     - 3
     - 7
     - 2
     - 
   * - loop
     - 204
     - 187
     - 166
     - 179
     - 155
     - 
   * - model
     - 1104
     - 1085
     - 1053
     - 1130
     - 1043
     - 
   * - noise
     - 7 (temp 85)
     - 6 (temp 85)
     - 6 (temp 85)
     - 4 (temp 85)
     - 4 (temp 85)
     - 
   * - residue
     - 490
     - 488
     - 446
     - 480
     - 468
     - 10 runs, 474 to 508
   * - residue_drift
     - 
     - 
     - 
     - 
     - 
     - 20 runs, 211 to 269
   * - supply
     - 60
     - 
     - 
     - 
     - 
     - 
   * - tgate
     - 1
     - 1
     - 0
     - 0
     - 0
     - 
   * - thresholds
     - 583
     - 200
     - 201
     - 214
     - 185
     - 10 runs, 212 to 236
   * - trim_dac
     - 
     - 
     - 
     - 
     - 
     - 10 runs, 4 to 6

The runs add up to 383.9 minutes of simulation.
