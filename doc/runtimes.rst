Run times
=========

This page is written by ``python3 -m measure.runtimes`` from the run folders of
one ``signoff run`` (the CI run of 2026-12-20 in a fresh clone of commit 8ee87fb, 2071 s for the whole of .ci/run). Each run is one single-threaded ngspice process
and signoff ran eight at a time on eight cores, so the seconds from a run's
launch to its last log line stand for its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Mismatch samples
   * - clocks
     - 39
     - 54
     - 43
     - 44
     - 
   * - common_mode
     - 75
     - 75
     - 78
     - 80
     - 
   * - loop
     - 214
     - 202
     - 169
     - 177
     - 
   * - noise
     - 12 (temp 85)
     - 10 (temp 85)
     - 12 (temp 85)
     - 8 (temp 85)
     - 
   * - residue
     - 465
     - 447
     - 458
     - 480
     - 10 runs, 430 to 502
   * - residue_drift
     - 
     - 
     - 
     - 
     - 20 runs, 189 to 254
   * - supply
     - 50
     - 
     - 
     - 
     - 
   * - tgate
     - 0
     - 0
     - 0
     - 0
     - 
   * - thresholds
     - 272
     - 96
     - 98
     - 107
     - 10 runs, 94 to 122
   * - trim_dac
     - 
     - 
     - 
     - 
     - 10 runs, 4 to 5

The runs add up to 232.1 minutes of simulation.
