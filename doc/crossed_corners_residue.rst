Crossed corners, residue
========================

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
   * - residue
     - ≤ 0.1 %FS
     - 0.02199 met
     - 0.01429 met
     - 0.01562 met
     - 0.01411 met
     - 0.02389 met
     - 0.01894 met
     - 0.01584 met
     - 0.00433 met
   * - residue_stretch
     - ≤ 0.05 %FS (stretch)
     - 0.02199 met
     - 0.01429 met
     - 0.01562 met
     - 0.01411 met
     - 0.02389 met
     - 0.01894 met
     - 0.01584 met
     - 0.00433 met

Every row shown is met at every crossing.

Rows of other benches, not in this table: clock_advance, clock_gap, dac_selects, hold_after_top_plates, hold_before_strobe, model_agreement, model_sndr, noise, ota_gain_swing, output_common_mode, output_common_mode_swing, phase_margin_common_mode, phase_margin_differential, switch_resistance, thresholds, trim_range, trim_step.

Not run at the crossings: encoder_bench (set at tt only), encoder_reset (set at tt only), flow_hold_slack (set at tt only), flow_setup_slack (set at tt only), flow_violations (set at tt only), offset_sigma (mismatch), residue_mismatch (mismatch), residue_mismatch_temperature (mismatch), residue_mismatch_temperature (set at ss_cold, ff_hot only), residue_typical (set at tt only), supply_current (set at tt only), threshold_driver_shift (set at tt only), thresholds_mismatch (mismatch), trim_monotonic (mismatch).
