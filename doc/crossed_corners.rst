Crossed corners
===============

Figures from the extracted layout of ota_cmfb and ota_core with the other
blocks as schematic, written by ``python3 -m measure.crossed`` from the run
folder of ``make crossed`` (commit 8b284ee). The crossings are the extra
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
   * - fs_hot_rc_typical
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
     - fs_hot_rc_typical
   * - phase_margin_differential
     - ≥ 60 deg
     - 84.56 met
     - 79.87 met
     - 81.76 met
     - 82.78 met
     - 83.29 met
     - 81.88 met
     - 82.42 met
     - 81.39 met
   * - phase_margin_common_mode
     - ≥ 50 deg
     - 92.06 met
     - 92.74 met
     - 91.75 met
     - 93.24 met
     - 91.82 met
     - 93.11 met
     - 91.93 met
     - 92.41 met
   * - output_common_mode
     - ≤ 30 mV
     - 6.239 met
     - 8.03 met
     - 5.777 met
     - 8.132 met
     - 5.883 met
     - 7.73 met
     - 5.543 met
     - 6.834 met
   * - thresholds
     - ≤ 60 mV
     - 0.89 met
     - 5.89 met
     - 1.86 met
     - 3.94 met
     - 1.01 met
     - 2.59 met
     - 4.3 met
     - 6.01 met
   * - noise
     - ≤ 110 uV, at temp 85
     - 88.28 met
     - 99.15 met
     - 100.9 met
     - 87.45 met
     - 93.58 met
     - 93.58 met
     - 94.8 met
     - 94.8 met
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
     - 10.5 met
     - 10.51 met
     - 10.35 met
     - 10.52 met
     - 10.34 met
     - 10.42 met
     - 10.54 met
     - 10.49 met
   * - clock_advance
     - ≥ 1 ns
     - 2.854 met
     - 2.787 met
     - 2.861 met
     - 2.818 met
     - 2.879 met
     - 2.829 met
     - 2.858 met
     - 2.808 met
   * - hold_before_strobe
     - ≥ 0 ns
     - 1.031 met
     - 0.529 met
     - 1.087 met
     - 0.675 met
     - 1.075 met
     - 0.7675 met
     - 0.833 met
     - 0.657 met
   * - hold_after_top_plates
     - ≥ 0 ns
     - 0.156 met
     - 0.21 met
     - 0.219 met
     - 0.175 met
     - 0.1915 met
     - 0.202 met
     - 0.1975 met
     - 0.215 met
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
   * - ota_gain_swing
     - ≥ 86 dB
     - 99.97 met
     - 93.27 met
     - 99.21 met
     - 93.79 met
     - 97.96 met
     - 95.01 met
     - 98.05 met
     - 87.17 met

Every row shown is met at every crossing.

Rows of other benches, not in this table: model_agreement, model_sndr, output_common_mode_swing, residue, residue_stretch, trim_range, trim_step.

Not run at the crossings: encoder_bench (set at tt only), encoder_reset (set at tt only), flow_hold_slack (set at tt only), flow_setup_slack (set at tt only), flow_violations (set at tt only), offset_sigma (mismatch), residue_mismatch (mismatch), residue_mismatch_temperature (mismatch), residue_mismatch_temperature (set at ss_cold, ff_hot only), residue_typical (set at tt only), supply_current (set at tt only), threshold_driver_shift (set at tt only), thresholds_mismatch (mismatch), trim_monotonic (mismatch).
