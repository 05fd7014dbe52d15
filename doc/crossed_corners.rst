Crossed corners
===============

Figures from the extracted layout of ota_cmfb and ota_core with the other
blocks as schematic, written by ``python3 -m measure.crossed`` from the run
folder of ``make crossed`` (commit 6473128). The crossings are the extra
corners of ``crossed/patvel_crossed.toml``. They lie inside the
specification's ranges of supply and temperature, are run once outside CI, and
gate nothing. Mismatch samples were not run.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_1v89
     - ss
     - 1.89
     - -20
     - high
   * - ff_hot_1v71
     - ff
     - 1.71
     - 85
     - low
   * - ss_cold_rc_low
     - ss
     - 1.71
     - -20
     - low
   * - ff_hot_rc_high
     - ff
     - 1.89
     - 85
     - high
   * - sf_cold
     - sf
     - 1.71
     - -20
     - typical
   * - sf_hot
     - sf
     - 1.71
     - 85
     - typical
   * - fs_cold
     - fs
     - 1.71
     - -20
     - typical
   * - fs_hot
     - fs
     - 1.71
     - 85
     - typical

.. list-table:: Rows at the crossed corners
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_1v89
     - ff_hot_1v71
     - ss_cold_rc_low
     - ff_hot_rc_high
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - phase_margin_differential
     - ≥ 60 deg
     - 87.47 met
     - 84.47 met
     - 85.12 met
     - 87.02 met
     - 86.57 met
     - 85.45 met
     - 85.93 met
     - 86.99 met
   * - phase_margin_common_mode
     - ≥ 50 deg
     - 92.04 met
     - 92.1 met
     - 91.26 met
     - 92.8 met
     - 91.9 met
     - 92.3 met
     - 91.77 met
     - 91.99 met
   * - output_common_mode
     - ≤ 30 mV
     - 5.052 met
     - 4.043 met
     - 4.575 met
     - 5.151 met
     - 8.486 met
     - 7.907 met
     - 1.61 met
     - 0.1834 met
   * - thresholds
     - ≤ 60 mV
     - 1.03 met
     - 5.91 met
     - 1.9 met
     - 3.96 met
     - 1.12 met
     - 2.59 met
     - 4.35 met
     - 6.01 met
   * - noise
     - ≤ 110 uV, at temp 85
     - 86.74 met
     - 96.92 met
     - 98.66 met
     - 85.94 met
     - 92.03 met
     - 92.03 met
     - 93.8 met
     - 93.8 met
   * - switch_resistance
     - ≤ 2000 ohm
     - 539.7 met
     - 589 met
     - 1702 met
     - 366.5 met
     - 800.6 met
     - 731.6 met
     - 1029 met
     - 900.6 met
   * - clock_gap
     - ≥ 5 ns
     - 10.54 met
     - 10.49 met
     - 10.38 met
     - 10.54 met
     - 10.37 met
     - 10.45 met
     - 10.53 met
     - 10.54 met
   * - clock_advance
     - ≥ 1 ns
     - 2.845 met
     - 2.765 met
     - 2.831 met
     - 2.823 met
     - 2.85 met
     - 2.761 met
     - 2.789 met
     - 2.769 met
   * - dac_selects
     - ≤ 0 selects
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met

Every row shown is met at every crossing.

Rows of other benches, not in this table: model_agreement, model_sndr, residue, residue_stretch.

Not run at the crossings: encoder_bench (set at tt only), encoder_reset (set at tt only), flow_hold_slack (set at tt only), flow_setup_slack (set at tt only), flow_violations (set at tt only), residue_mismatch (mismatch), residue_mismatch_temperature (mismatch), residue_mismatch_temperature (set at ss_cold, ff_hot only), residue_typical (set at tt only), supply_current (set at tt only), threshold_driver_shift (set at tt only), thresholds_mismatch (mismatch), trim_monotonic (mismatch).
