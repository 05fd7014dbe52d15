Run times
=========

This page is written by ``python3 -m measure.runtimes`` from the run folders of
one ``signoff run`` (the CI run of 2026-12-20 in a fresh clone of commit d1f7f82, 3449 s for the whole of .ci/run). Each run is one single-threaded process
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
     - Mismatch samples
   * - clocks
     - 58
     - 58
     - 58
     - 57
     - 
   * - common_mode
     - 97
     - 92
     - 96
     - 98
     - 
   * - encoder
     - 1
     - 
     - 
     - 
     - 
   * - flow
     - 292
     - 
     - 
     - 
     - 
   * - loop
     - 248
     - 245
     - 213
     - 225
     - 
   * - model
     - 1159
     - 1134
     - 1133
     - 1134
     - 
   * - noise
     - 12 (temp 85)
     - 13 (temp 85)
     - 14 (temp 85)
     - 18 (temp 85)
     - 
   * - residue
     - 550
     - 541
     - 528
     - 536
     - 10 runs, 541 to 573
   * - residue_drift
     - 
     - 
     - 
     - 
     - 20 runs, 240 to 284
   * - supply
     - 93
     - 
     - 
     - 
     - 
   * - tgate
     - 1
     - 1
     - 1
     - 0
     - 
   * - thresholds
     - 489
     - 150
     - 150
     - 178
     - 10 runs, 162 to 218
   * - trim_dac
     - 
     - 
     - 
     - 
     - 10 runs, 6 to 7

The runs add up to 373.6 minutes of simulation.
