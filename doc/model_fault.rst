The model under a planted fault
===============================

Written by ``python3 -m measure.model_fault`` from two runs of the model bench at tt (make model-fault on commit ddec0cb, 2026-12-21):
one on the stage as committed, one on a copy with ``tests/faults/comparator_tap_copy.patch`` applied. The model
takes its thresholds from the comparator runs of the same copy, so a wrong tap in
the sub-ADC reaches the model's decisions and its tone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Committed
     - Patched
   * - Threshold 2 (mV)
     - -331.55
     - -103.64
   * - Threshold 3 (mV)
     - -109.36
     - -103.62
   * - SNDR of the model (dB)
     - 71.08
     - 31.43
   * - Agreement with the stage (%FS)
     - 0.00088
     - 0.01379
