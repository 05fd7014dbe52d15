Design review
=============

The plan was attacked before any circuit was drawn. Each finding below is a
failing case worked by hand against the kit's model files, with the fix that
went into the plan and the run that now covers it. Findings R1 to R10 come from
the first review of the plan, S1 and S2 from a second reading of the plan and
the specification, T1 to T5 from the review of the plan change for the trim and
the drawn OTA. L1 to L4 come from reading the netlists, benches and waveforms of
the first landing, C1 from the crossed corners and M1 from the model bench.
V1 to V10 come from a review of the complete stage (every cell, bench, the
layout script and its extraction, the model, the flow and the documents, with
the stage simulated at crossed corners), and U1 to U5 from the review of the
plan change that answers it. The rows of V11 to V16 follow with the work
that answers them. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input pair at 0.6 V input common mode has a threshold of
       about 1.12 V at ss_cold, so its source would have to sit above the
       1.71 V supply.
     - Blocks every row at ss_cold
     - The input pair and the PMOS cascodes are pfet_01v8_lvt.
     - residue and loop at ss_cold. The loop bench prints the first-stage
       levels (tail, drains, first-stage nodes) from its operating point.
   * - R2
     - An lvt pair of about 50 um² has an offset sigma near 2.2 mV. A small
       trim misses samples in most 10-sample runs and leaves several mV at the
       output.
     - Blocks residue_mismatch
     - A 9-bit trim, the code nearest to zero offset, and a run that fails
       when the search ends on an end code. Sized from the measured offsets,
       it spanned ±6.25 mV at the OTA input in 0.024 mV steps, widened
       under V2.
     - residue_mismatch, ten samples each trimmed in its own run. The residue
       post step prints each sample's code.
   * - R3
     - The typical budget had no line for the trim residue, and the mismatch
       budget understated capacitor mismatch.
     - Degrades margin
     - Budgets restated: 0.28 mV of margin at tt, about 1.3 mV of 1.8 mV in
       mismatch.
     - residue_typical and residue_mismatch figures against the budget.
   * - R4
     - Ladder and vcmi divider current through the DAC reference pins moves the
       residue at \|D\| = 3 by 180 uV per ohm of source impedance.
     - Blocks residue_typical and residue
     - The ladder and the vcmi divider run from their own pins
       (ladder_top, ladder_bottom). Every reference pin in the benches had
       10 ohm and 1 nF, and has 100 ohm and 50 pF since V11.
     - residue at ±0.9 V with that impedance on every reference.
   * - R5
     - An over-range bound at ±0.9 V fails runs whose residue is ideally
       exactly ±0.9 V.
     - Blocks the residue rows
     - The error figure alone judges, and a code more than one step from ideal
       fails the run.
     - tests/test_residue.py: 0.5 mV past 0.9 V with the right code passes, a
       code two steps off fails.
   * - R6
     - Fixed DC on the floating top plates and CMFB nodes leaves an 86 dB
       amplifier open at DC, so .ac reads a railed OTA.
     - Blocks both phase-margin rows
     - DC loops closed through 1 GH inductors from controlled sources. The
       bench prints the .op output levels and withholds its figure when they
       are more than 50 mV from the transient's.
     - loop bench at every corner.
   * - R7
     - Two common-mode loops exist but only one margin was measured.
     - Leaves part of a row unmeasured
     - Each loop is broken at its own control node with the other closed, and
       pm_cmfb_deg is the lower margin.
     - loop bench prints both margins.
   * - R8
     - Minimum transmission gates at mid-rail at ss_cold and 1.71 V are nearly
       off, and the flip switch sits inside the loop.
     - Blocks phase margin and residue at ss_cold
     - lvt switches sized for at most 2 kohm at 0.9 V at ss_cold, and the flip
       switch pole counted in the phase margin.
     - tgate bench at every corner, loop at ss_cold.
   * - R9
     - CI time was never measured, and searches or faults that restart
       ngspice could push a run past the limit.
     - May break the CI limit
     - Searches stay inside one ngspice session, the held inputs are one PWL
       transient, and the measured times are recorded.
     - doc/runtimes.rst, from the CI log.
   * - R10
     - The configuration is of kind models, which runs no DRC, LVS or
       extraction, so a drawn OTA would go unchecked.
     - Blocks the drawn-block requirement
     - A second configuration of kind analog for the OTA alone once it is
       drawn.
     - signoff/ota.toml: KLayout and Magic DRC, LVS, extraction and the
       ota_phase_margin row on the drawn ota_core and ota_cmfb.
   * - S1
     - A trim code found at 27 C is a current, worth I/gm at the input. With a
       fixed bias current gm falls by at least 12 % from 27 to 85 C while a
       2 sigma threshold offset of 4.4 mV stays, so the trim overcorrects by
       about 0.6 mV, or 0.15 % FS at the output, and undercorrects at -20 C.
       No row sees it, because mismatch runs only at 27 C and every run
       searches its own code.
     - Blocks residue over temperature once the trim exists
     - The trim must track the input pair (a voltage on a small pair whose gm
       follows the input pair's), and each mismatch sample must be trimmed at
       27 C and measured at -20 C and 85 C with that code.
     - residue_mismatch_temperature: the ten seeds trimmed at 27 C and 1.8 V,
       then judged at ss_cold and ff_hot with that code (T1, T2).
   * - S2
     - If the encoder registers t on the rising edge of phi2, a comparator
       that resolves late can still hold its old decision at that edge. The
       encoder then stores a code one step away from the one the DAC used, and
       the output is 512 codes off although redundancy should absorb it.
     - Wrong output codes once the encoder exists
     - The encoder captures t on the falling edge of phi2, when the SR latches
       and the DAC have long agreed, and its input timing is constrained to
       that edge. The port table says so.
     - encoder_bench: one comparator at a time decides 20 ns after phi2
       rises while its decision toggles every sample. The planted fault
       capture_rising_edge (t registered as phi2 rises) fails exactly those
       cases. The flow's input delays on t count from the falling edge.
   * - T1
     - The first-stage loads are degenerated by 6.5 kohm res_high_po, about
       1.2 % sigma each in the first cut. Their current mismatch, referred
       through the input pair's gm, is nearly the whole measured offset, and
       it moves as dI/gm over temperature (14 % up at 85 C) like a current
       trim. A sample trimmed at 27 C would keep 0.9 mV at the output at
       ff_hot.
     - Blocks residue_mismatch_temperature
     - The degeneration resistors keep their value at about 16 times the
       area, so the part of the offset that no gm-tracking trim follows stays
       small.
     - residue_mismatch_temperature: each seed trimmed at 27 C and 1.8 V, then
       0 V and ±0.9 V at ss_cold and ff_hot (residue_drift bench). The ten
       seeds read 0.003 to 0.013 % FS at ss_cold and 0.010 to 0.037 % FS at
       ff_hot, where the 0 V residue moved from within 0.05 mV to at most
       0.36 mV (signoff sim of residue_drift, ten samples, schematic). On the
       extracted core in the CI run of commit 8ee87fb they read 0.007 to
       0.018 % FS at ss_cold and 0.015 to 0.039 % FS at ff_hot.
   * - T2
     - The trim pair's gm, and so the trim weight, depends on its gate level.
       A trim voltage taken from vdd moves 30 mV at 1.71 V and overcorrects a
       1.7 mV sample by 0.6 mV at ss_cold.
     - Blocks the temperature row
     - The trim pair has its own half finger of the tail on vbt and vbpc, and
       its DAC is a res_high_po network between ladder_top and ladder_bottom
       with mid-code at vcmi, never tied to vdd. The loads' replica in the bias
       cell carries the trim pair's share too.
     - residue at ss_cold and ss_hot (1.71 V) with the code found at 27 C and
       1.8 V: 0.0068 and 0.0102 % FS on the schematic, both on code 265 as at
       tt (signoff sim of residue, no mismatch). The ss_cold half of
       residue_mismatch_temperature runs at 1.71 V as well.
   * - T3
     - Once the drawn cells carry their layout key, every stage bench simulates
       the extraction of the GDS. A fault patched into the OTA's schematic
       then changes nothing that the stage benches see, and the faults check
       fails.
     - Blocks the faults check
     - cmfb_reference_swap is a patch of the layout script that draws the output
       CMFB's refresh switches to vrep, rebuilt by make layout. The layout
       fault of the drawn OTA (mim_top_via) is a patch of the shared device
       primitives (layout/devices.py).
     - The faults group of signoff/patvel.toml (output_common_mode) and of
       signoff/ota.toml (LVS).
   * - T4
     - Residue runs grow from 14 to about 38, each with a trim search, and CI
       could reach 16 to 40 minutes before the flow.
     - Costs time
     - The temperature row runs a short deck (the search, then 0 V and ±0.9 V
       only), and the search takes one cycle a bit plus one, 16 us with its
       settling cycles.
     - doc/runtimes.rst, from the CI run of commit 8ee87fb: residue runs of
       430 to 502 s, residue_drift runs of 189 to 254 s, and 2071 s for the
       whole of .ci/run on 8 cores, over the 30 minutes aimed at.
   * - T5
     - Nine sign decisions leave the null between codes c and c+1 and keep c,
       up to a whole step at the output. A binary DAC with a 0.4 % top-bit
       error opens a gap at mid-scale, where the codes of the samples sit.
     - Degrades margin
     - A tenth cycle reads the other neighbour of the null and keeps the
       better of the two. The DAC's top two bits drive three equal
       thermometer legs and the low seven bits an R-2R ladder of equal units.
       The top bits are monotonic by construction. The R-2R part is monotonic
       by matching (0.17 % sigma a unit against about 0.8 % that would reverse
       a step), which trim_monotonic checks in every sample.
     - residue_typical and residue_mismatch, whose post step replays the
       search from its log and prints trim_code and trim_residue_mv, and
       tests/test_trim.py. At tt the search ends on code 265 with 0.0001 mV
       left at the output, and the mismatch samples end 0.007 to 0.052 mV
       from zero. The trim_monotonic row (trim_dac bench, ten samples) reads
       a smallest step of 86 uV against 299 uV nominal at the trim pair's
       gates, on the schematic.
   * - L1
     - The OTA tail (L = 2) was mirrored from the L = 0.5 diode of the
       second-stage loads, so it moved from 43.5 uA at ff_hot to 52.8 uA at
       ss_cold, and the ff_hot gain sat on its 86 dB budget.
     - Degrades margin
     - Every source mirrors from a reference of its own length. The tail and
       its n1 replica hang from a cascoded L = 2 diode (vbt) in the bias cell.
     - loop at every corner prints tail_v and the OTA gain; the tail current
       is 49.3 to 51.0 uA on the schematic (doc/notes/ota-tail-reference.md).
   * - L2
     - The noise estimate at 85 C read 106.6 uV at ff_hot against 110 uV, and
       extraction lowers the feedback factor, which raises the OTA's share.
     - Degrades margin
     - The Miller capacitors went from 1.2 to 2.4 pF, since the first stage's
       integrated noise goes as kT/(beta Cc). The design target is 100 uV at
       every corner on the extracted core.
     - noise at every corner on the extracted core, with a poly-resistor
       witness whose noise must come out within 10 % of kT/C.
   * - L3
     - The ladder tap capacitors balanced the comparators' gate kick against a
       100 ohm input driver. Driven through the stage's own sampling network,
       the outer thresholds moved by 92 mV between 25 and 400 ohm and missed
       the 60 mV limit at 400 ohm.
     - Blocks thresholds with another driver
     - The sub-ADC holds its input on 4.5 pF a side behind switches that open
       with the top plates at phi1a, so the kick lands on fixed capacitance.
     - thresholds through the MDAC's sampling network, and the own row
       threshold_driver_shift (at most 10 mV between 25 and 400 ohm, tt).
   * - L4
     - The threshold search loaded libngspice from a fixed path, so it failed
       on any machine that installs ngspice elsewhere.
     - Blocks CI on another machine
     - The library is found by name, and a missing one stops the bench with a
       clear message. .ci/run checks for it like the other tools.
     - tests/test_thresholds.py and the library check in .ci/run.
   * - C1
     - At the crossed corner fs, 1.71 V, 85 C with typical passives the
       residue read 0.073 % FS with the extracted OTA core (0.061 % FS on the
       schematic), over the 0.05 % FS stretch row, while every binding row
       held at all eight crossings.
     - Missed a stretch row outside the locked corners
     - Traced to the input pair in triode (V1) and repaired with U1. The same
       crossing, now named fs_hot_rc_typical, read 0.025 % FS on commit
       cc6f994 and 0.004 % FS on commit 8b284ee, after the redrawn OTA and
       the wider trim, and every row held at all eight crossings both times
       (make crossed and make crossed-residue).
     - make crossed-residue, and fs_hot among the locked corners.
   * - M1
     - A model fitted with offset, input gain, DAC gain and a cubic term
       agreed with the stage within 0.0167 % FS at tt, close to the 0.02 % FS
       row. Its worst inputs follow a full-scale residue, which the stage
       carries over the phase-1 reset by about 3e-4 of the last residue.
     - Puts model_agreement at risk at other corners
     - The model has a memory term, fitted from the same step run. The tt
       files refitted and replayed give 0.0082 % FS (note "Model: residue
       memory of the last cycle").
     - model_agreement at every corner.
   * - V1
     - At fs (slow NMOS, fast PMOS in this kit), 1.71 V and 85 C the input
       pair had 127 mV of vds against 143 mV of vdsat, and the OTA gave 71 to
       73 dB at ±0.45 V a side. With resistors high as well the residue read
       0.232 % FS, over the 0.1 % FS row. No locked corner skewed the two
       device types, so nothing saw it.
     - Blocks the residue rows at a corner the product meets
     - fs_hot (fs, 1.71 V, 85 C, resistors and capacitors high) is a fifth
       locked corner in both configurations, and every row runs there. The
       first-stage headroom is repaired as in U1. The note on the crossed fs
       corner named the corner the wrong way round and blamed the second stage,
       and is corrected.
     - Every row at fs_hot in CI, the own row ota_gain_swing, and the crossed
       corners run again (doc/crossed_corners.rst and
       doc/crossed_corners_residue.rst).
   * - U1
     - At fs_hot the room between the tail and the first-stage node is about
       370 mV against 362 mV for the pair and its cascode each 50 mV over
       vdsat, and any split set by an IR drop moves by a factor of 1.27
       between fs_hot (resistors high) and ff_hot (low).
     - Blocks the 86 dB gain at fs_hot
     - The pair's well is on vdd, and the second-stage NMOS is twice as wide
       so that the first-stage node sits about 40 mV lower at the same current.
       Every cascode level of the bias cell comes from a wide-swing diode: the
       tail cascode from a diode at 11 times a finger's density, the NMOS
       cascode from one at 10 times over a replica of the degeneration, and the
       PMOS cascode from a replica of the pair's tail with a diode at 8 times
       the cascode's density. With both devices only 50 mV over vdsat the gain
       at fs_hot was 75 dB, because an L = 1 cascode at 0.2 V has a gm/gds of
       11, so the cascode is L = 2 and the pair L = 1 (note "OTA: first-stage
       headroom at fs_hot").
     - Own row ota_gain_swing (86 dB at ±0.45 V a side, every corner,
       extracted core). benches/gain_swing.sp prints the vds of every
       first-stage device beside the schematic's vdsat.
   * - U2
     - On today's fixture a power-down current would include the bench's
       10 uA bias source and about 0.95 uA of running clocks.
     - Blocks the power-down rows
     - The power-down bench will model the hub's bias generator, which powers
       down with pd, and gate every phase at its first buffer. The sub-ADC
       hold now has a first buffer of its own (ck1a_hold_b), which is one more
       to gate.
     - The power-down rows, built with the mode. Not built yet.
   * - U3
     - At 2.5 uA the 19, 22 and 45 kohm drops that set the cascode levels fall
       fourfold, and the OTA loses about 15 dB in the quarter-rate mode.
     - Blocks the mode's gain
     - Done with U1: no cascode level of the bias cell comes from a resistor
       drop any more, so every level follows vdsat as the bias current scales.
       The gain_swing deck with its bias source set to 2.5 uA, run once by
       hand on the schematic of commit 51fdd07, read 94.8 dB at tt, 92.4 dB
       at fs_hot and 93.6 dB at ff_hot.
     - The quarter-rate rows, built with the mode. Not built yet.
   * - U4
     - fs_hot, the modes, the channel bench and stiffer references add about
       86 minutes of CI, and a fault on the model row or a 1 nH supply in
       every residue deck could pass 120 minutes.
     - Costs time, may break the CI limit
     - fs_hot runs every row. The faults stay on short rows (thresholds,
       output_common_mode, LVS), and the later mode, channel and supply rows
       run at tt and their binding corner.
     - CI time printed by .ci/run and kept in doc/runtimes.rst.
   * - U5
     - Each side loads the input with about 6.6 pF, so behind a slow passive
       filter a channel sees about 300 kohm to the common mode, and the sub-ADC
       hold carried the last sample into the next.
     - Blocks the channel row for an unbuffered driver
     - The hold is now reset to the ladder's 0.9 V midpoint in phase 2, while
       it is idle. The datasheet's Input drive section states the driver that
       the stage needs (a 20 MHz, 20 V/us, 50 ohm buffer with 100 ohm and
       20 pF of charge bucket a side, and R·f·C_in ≤ 5e-4 for a driver
       without a buffer) and the measured input capacitance, 6.4 to 8.0 pF a
       side over the corners. The hold is not made smaller yet, so the
       driver still sees more than the 6.6 pF reckoned here.
     - thresholds (the search now runs phase 2 between strobe and read). Own
       row channel_settling (V11) and the input_capacitance bench.
   * - V2
     - The trim spanned ±6.25 mV at the OTA input, about 2.7 σ of the 2.2 mV
       offset sigma that the plan assumed, so about 1 % of parts would end
       on an end code.
     - Degrades yield
     - A short offset bench finds the input that balances the outputs at
       codes 256, 0 and 511. Over 30 seeds the sigma was 1.47 mV on the OTA
       drawn before V5 to V9 and is 1.21 mV on the redrawn one (CI run of
       commit 573989d). It is bounded at 1.95 mV, and the trim reaches at
       least 4.5 times the bound: the
       auxiliary pair carries 1/8 of the input pair's gm (was 1/12) and the
       gates swing ±90 mV (was ±75 mV), for 9.6 to 10.2 mV each side in 38
       to 41 uV mean steps. The single step at mid-code is 44.4 uV at the
       most on nominal devices, but reaches 63 uV with mismatch (6 of 30
       seeds over 50 uV), which is not repaired (note "Trim: range against
       the pair's linearity and the OTA's gain").
     - Own rows offset_sigma (30 samples), trim_range and trim_step (every
       corner), with trim_monotonic, noise and ota_gain_swing.
   * - V3
     - The output short ran on phi1 only, so the OTA ran open loop through the
       non-overlap gap and began each amplification from up to 0.78 V
       differential. The model needed a memory term of 2 to 3.7e-4 of the last
       residue, with its node untraced.
     - Degrades settling and the model's fit
     - The short now conducts whenever phi2 is low, so it spans both gaps
       (109 mV instead of 779 mV at the phi2 rise after a full-scale residue,
       tt, on the OTA before the fs_hot repair). The memory was traced to the
       Miller capacitors, which push half of the last residue onto the
       first-stage nodes during phase 1. One PMOS cascode then leaves
       saturation, and the offset on the pair's drains is sampled through
       about 3.3 fF of input-to-drain capacitance. A reset of o1p to o1n in
       phase 1 now removes it, after the full-scale step at ss_hot was found
       still settling at the read (notes "Residue memory: the Miller
       capacitors carry the last residue through phase 1" and "Model bench:
       the full-scale step at ss_hot still settling at the read").
     - residue and model_agreement at every corner, and the memory figure of
       the model bench.
   * - V4
     - The sub-ADC hold's PMOS gate was the strobe net, so for inputs near vdd
       the hold still conducted while the comparators integrated. The new
       figure read −0.61 to −0.84 ns on the old clocks (hold after the
       strobe at every corner).
     - Degrades thresholds near full scale
     - The hold PMOS gates have their own driver straight off phi1a, and the
       strobe runs two more stages with a small capacitor, so both hold
       devices are off before the strobe starts. The first cut drove the hold
       pfets straight off phi1a, ahead of the top plates, and their channel
       charge was sampled (0.091 % FS at fs_hot), so they now turn off one
       stage after the top plates open (note "Sub-ADC: hold timing against
       the strobe, and the hold reset"). The hold is reset in phase 2 (U5).
     - Own rows hold_before_strobe and hold_after_top_plates (clocks bench,
       every corner), thresholds, threshold_driver_shift and residue.
   * - V5
     - The wires between ota_core and ota_cmfb were drawn and estimated
       nowhere. Every port sat on a trunk at the left edge of its cell, so
       outp, outn, o1p, o1n, cmo and cm1 would run 100 to 250 um in the
       parent with no load in cells/ota.spice, where 0.8 fF from the outputs
       into cm1 had once inverted a common-mode loop.
     - Hides a stability risk
     - The two cells share their pins on facing edges at the same x, so each
       of those nets crosses a 4 um gap. layout/floorplan.py places both
       cells and the trim (its footprint estimated from its devices), routes
       the parent wires with a shielded channel to the trim, and writes each
       net's load and the coupling of neighbouring wires into cells/ota.spice
       and doc/ota_floorplan.png.
     - ``make layout`` fails when the committed loads differ from the drawn
       cells' (tests/test_floorplan.py covers the reading, routing and load
       sums). Every stage bench that includes the ota wrapper.
   * - V6
     - ota_cmfb was not mirrored. With the phase-2 nets merged, outp and outn
       saw 35.0 and 49.6 fF of wiring to cmo, so the output common mode moved
       with the differential output, and no row held the outputs away from
       zero.
     - Degrades output_common_mode at full swing
     - ota_cmfb is drawn as one half and its mirror, each loop on its own
       columns with a vss shield between them. The merged capacitance to cmo
       is now 316.75 fF from each output and to cm1 162.00 fF from each
       first-stage node. The first bench read after five cycles, before the
       loop had settled (note "Common-mode swing bench: read before the loop
       had settled"). At ten cycles and fs_hot the two polarities read 1.7
       and 9.5 mV on the old drawing. In the CI run of commit 573989d they
       agree within 0.006 mV at every corner, 6.1 to 8.2 mV in all.
     - Own row output_common_mode_swing (every corner), with
       output_common_mode and the planted fault cmfb_reference_swap.
   * - V7
     - The degeneration resistors lay side by side without dummies, and the
       load, NMOS cascode and PMOS cascode centroids were 3.4, 1.9 and about
       8 um apart. The trim can't follow a gradient that drifts with
       temperature, and a capacitance-only extraction can't see one.
     - Degrades residue_mismatch_temperature in silicon
     - Each degeneration is two 26 um bars in one row D A B B A D. The loads
       and NMOS cascodes are cross-quads of four fingers each, and the PMOS
       cascodes a cross-quad of four wells on their own sources. The split
       bars carry one more head resistance each, which moved the output
       common mode by 8 mV until the bias replicas were built from the same
       bar (note "OTA core: split degeneration shifted the output common
       mode").
     - LVS of ota_core (signoff/ota.toml), and ota_gain_swing,
       common_mode and residue on the extracted core.
   * - V8
     - Each guard ring reached metal through two corner contacts, about
       1.3 kΩ of li to the far side of the tail's ring.
     - Degrades latch-up margin and substrate noise
     - Every ring is contacted along its whole length, tap to li to a met1
       ring, in the one ring primitive of layout/devices.py, and wires cross
       rings on met2 or above.
     - DRC and LVS of both cells (signoff/ota.toml).
   * - V9
     - layout/ota.py had grown a band placer and trunk router that routed any
       list of islands by net name, with no notion of symmetry, which is how
       V6 came about.
     - Degrades matching
     - The router is gone. ota_core and ota_cmfb each have a short script of
       their own that draws the cell's wiring explicitly, the left half from
       the p side and the right half as its mirror with the nets swapped.
       Magic's 116.6 fF from outp to zp on top of the Miller units was
       settled on one unit extracted alone: Magic adds the met4 sheet over
       the capm plate as met4-to-met3 wiring (25.8 fF of a 601 fF unit),
       which the device already holds, so it is counted twice (note "OTA
       layout: Magic counts the MIM plate area twice").
     - signoff/ota.toml (DRC, LVS, ota_phase_margin) and ``make mim-unit``.
   * - V10
     - ``make residue-tt`` stopped in a fresh clone for want of the GDS, the
       README kept a stale one-corner table, and the make targets that write
       into doc/ took a default run name, so a local run could replace a
       CI-captioned plot.
     - Misleads a new user
     - The stage targets build the layout first, the README has a Set-up
       section with run times and the logs to follow, ``make signoff`` signs
       off both configurations, and every target that writes into doc/ stops
       without RUN. The crossed fs corner with typical passives was renamed
       fs_hot_rc_typical, because its old name clashed with the locked corner.
     - A fresh clone of the final commit runs ``make all`` and ``make test``
       inside .ci/run, and tests/test_crossed.py checks the corner names.
   * - V11
     - The benches were kinder than the product in four places. Each
       reference and ladder pin had 10 ohm and 1 nF, an off-chip capacitor
       (1 nF of MIM is half a square millimetre). The supply and ground were
       ideal. Each input came from a held source behind 100 ohm, where the
       product steps a multiplexer to another channel every conversion. The
       next stage's plates were reset to refc in every phase 1, where a real
       stage returns them from its own DAC levels.
     - Hides errors that the product shows
     - benches/references.spice gives every reference and ladder pin 100 ohm
       and 50 pF of MIM, the hub's buffer, in every bench that has them (the
       stage benches, the common-mode and operating-point fixtures, loop,
       noise and the threshold search). In single runs at tt the residue read
       0.0232 %FS with the new references and 0.0253 %FS with the new next
       stage as well (0.0224 in the last CI run), and the thresholds row 7.2
       mV (was about 5), because the ladder's 52 uA drops 5 mV in each
       100 ohm. The next stage
       (benches/next_stage.spice) returns its 1 pF bottom plates from refp,
       refc or refn by the sign of its own code, which benches/residue_inputs.py
       writes from the ideal residues (note "Next-stage load: four units cost
       40 % more run time"). benches/channel_settling.sp alternates two
       channels at ±0.8 V every conversion through a multiplexer of kit
       transmission gates, changed after phi1a falls, onto the buffer and
       bucket of U5, and reads each sample on the sampling units as phi1a
       falls at the stage's pin (notes "Channel settling: the sample read
       inside the top-plate edge" and "Channel settling: the driver and the
       five corners"). benches/input_capacitance.sp prints the input
       capacitance a side for the datasheet.
       The stage carries its own supply decoupling, the cell decap: 100 pF
       of NMOS gate in series with 4.6 ohm of res_high_po, near √(L/C), for a
       Q of 0.75 to 0.95 over the corners. Without it the stage's few pF
       between the rails rang with the 2 nH loop at about 2.2 GHz, 101 mV
       peak-to-peak at tt. The package (1 nH and 0.3 ohm in vdd and in vss)
       sits in a short deck of its own, benches/residue_supply.sp, so the
       other residue benches keep an ideal supply. Its five corners read
       0.0077 to 0.0221 %FS with 12.8 to 17.4 mV of rail ripple (signoff sim
       of commit 39b6f19, note "Residue: the stage behind its supply
       package").
     - Own rows channel_settling (at most 0.22 mV, tt and ff_hot: 0.16 to
       2.43 uV at the five corners, 8.16 mV with a 5 kohm bucket resistor at
       tt) and residue_supply (at most 0.1 %FS, tt and ff_hot, with
       supply_ripple_mv and ground_bounce_mv printed); every residue, threshold and model row on the new
       fixture.
   * - V12
     - The planted fault that moves a model figure, comparator_tap_copy, is
       judged on the thresholds row only, and no run showed the model moving
       under it.
     - Leaves a claim without a run
     - The fault stays on the short thresholds row, since a fault reruns its
       row at every corner. ``make model-fault RUN=...`` copies the tree,
       applies the patch to the copy, runs the model bench at tt on both and
       writes doc/model_fault.rst with threshold 2, threshold 3, the model's
       SNDR and the agreement of each.
     - doc/model_fault.rst, from one recorded run outside CI.
   * - V13
     - The memory term carried most of the model's agreement, and the step run
       fitted it at 3.1e-4 while the residue run's own inputs gave 2.0e-4, with
       the last input and the last residue moving together in every step.
     - Leaves the model's fit unproven
     - The step run has four more steps: a full residue against the sign of its
       input (450 mV at code +3 and −450 mV at −3), each followed by 0 V. The
       fit takes the memory of the last residue, as the trace of V3 named it,
       and prints the fit with the last input in its place beside it. The model
       bench prints agreement_without_memory_pct beside agreement_pct. At tt
       the term now fits at 2.1e-6, the fits on the last residue and on the
       last input leave 0.0102 and 0.0100 mV, and the agreement is 0.00088
       %FS with the term and 0.00083 %FS without it (``make model-fault`` on
       commit ddec0cb), so after the phase-1 reset of V3 no memory is left to
       name.
     - model bench at every corner (model_agreement), and tests/test_model.py
       with a memory that follows the residue and not the input.
   * - V14
     - The model's slew, tau and latch figures never reached the agreement,
       which is read after full settling, and the model claimed that a
       decision can land after phi2 rises and that a bubble gives the code of
       the residue that the stage makes, with no transistor run behind either.
     - Overstates the model
     - The model bench prints the stage's and the model's residue 30 and 60 ns
       after phi2a rises and at the read for every step of the step run (the
       model bench's forced-code mode in model/patvel_tb.sv). The late-decision
       claim is corrected in model/patvel.sv, the README and the datasheet:
       with the fitted latch figures even a 1e-18 V overdrive decides within
       about 7 ns, inside the 12 to 15 ns gap. The bubble claim is dropped.
       The early reads show the model ahead of the stage (470 against 339 mV
       at 30 ns on a full-scale step at tt), which is recorded, not fitted
       (note "Model: the early part of the amplification runs ahead of the
       stage").
     - model bench at every corner, and tests/test_model.py for the early
       reads.
   * - V15
     - The encoder's 0.305 ns hold slack came from an output delay of 0 against
       an ideal capture clock, and the flow repaired straight after the tree
       with budgets that still counted from the ideal edge.
     - Overstates the flow's margin
     - The port budgets count from the mean clock arrival, the code outputs
       are held to a stated receiver (0.3 ns hold and 0.5 ns of clock skew,
       an output delay of −0.8 ns), and the flow repairs after the tree with
       the constraints read again (SKIP_CTS_REPAIR_TIMING and
       flow/encoder/post_cts.tcl). 48 delay cells were added, and the hold
       slack is 0.310 ns, between two registers of the delay line (note
       "Encoder flow: hold at the code outputs after the tree").
     - flow rows (flow_violations, flow_setup_slack, flow_hold_slack), and
       measure/flow.py fails on a port delay that does not count from a
       register clock pin.
   * - V16
     - Slips in the measurement code and the documents: a datasheet test that
       skipped without matplotlib, 1 nF across the threshold bench's ideal
       ladder source, kT/C without the top-plate parasitic, a slew·tau range
       that the run did not give, plot labels and captions, and a loop bench
       that pasted its Tian expression three times.
     - Misleads a reader
     - The datasheet test fails without matplotlib. The threshold bench
       includes benches/references.spice, as every stage bench does. The
       noise bench measures the top-plate parasitic (0.32 to 0.34 pF a side)
       and adds it to the kT/C term (note "Noise: the kT/C term leaves out the
       top-plate parasitic"). The slew·tau range is a generated row of the
       model table. Plot labels take the temperature from the run log,
       residue_error.png breaks at each threshold, captions are at least
       10 pt, and loop.sp computes the Tian loop gain in one function.
     - tests/test_datasheet.py, tests/test_thresholds.py, the noise row at
       every corner, and loop at tt (the same figures as before, to the last
       digit).
