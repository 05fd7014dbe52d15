Crossed corners, residue
========================

Figures from the schematic, written by ``python3 -m measure.crossed`` from
the run folder of ``make crossed`` (commit a3d169f). The crossings are the extra
corners of ``crossed/patvel_crossed.toml``. They lie inside the
specification's ranges of supply and temperature, are run once outside CI,
and gate nothing. Mismatch samples were not run.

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
   * - residue
     - ≤ 0.1 %FS
     - 0.01592 met
     - 0.00807 met
     - 0.01142 met
     - 0.00948 met
     - 0.01791 met
     - 0.01877 met
     - 0.01204 met
     - 0.06135 met
   * - residue_stretch
     - ≤ 0.05 %FS (stretch)
     - 0.01592 met
     - 0.00807 met
     - 0.01142 met
     - 0.00948 met
     - 0.01791 met
     - 0.01877 met
     - 0.01204 met
     - 0.06135 missed

Not met: residue_stretch at fs_hot.

Not run at the crossings: clock_advance, clock_gap, dac_selects, encoder_bench (set at tt only), encoder_reset (set at tt only), flow_hold_slack (set at tt only), flow_setup_slack (set at tt only), flow_violations (set at tt only), model_agreement, model_sndr, noise, output_common_mode, phase_margin_common_mode, phase_margin_differential, residue_mismatch (mismatch), residue_typical (set at tt only), supply_current (set at tt only), switch_resistance, threshold_driver_shift (set at tt only), thresholds, thresholds_mismatch (mismatch).
