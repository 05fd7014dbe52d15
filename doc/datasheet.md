# Patvel datasheet

Patvel is the first stage of a 12-bit, 1 MS/s pipeline ADC on SKY130 at 1.8 V.
It samples a 1.8 V peak-to-peak differential input on four 0.5 pF MIM units a
side, decides a code D of −3 to +3 with six comparators, and amplifies the
residue 4·Vin − D·Vref (Vref = 0.9 V differential) into the next stage. The
half-LSB of redundancy lets each comparator be off by up to ±112.5 mV without
a code error, because the encoder adds the back end's code to 512·(D + 3).
The OTA is a fully differential two-stage amplifier with switched-capacitor
CMFB loops and an offset trim; its core and CMFB are drawn.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.71 to 1.89 V, 1.8 V typical |
| Temperature | −20 to 85 C |
| Clock | 1 MHz, phi1 and phi2 non-overlapping with 10 ns gaps, phi1a and phi2a fall 3 ns early |
| Input | 0.9 V ± 0.45 V a side, 1.8 V peak-to-peak differential, through 100 ohm a side in the residue benches, and from the driver of Input drive in the channel bench |
| References | refp, refc, refn at 1.35, 0.9, 0.45 V, ladder_top and ladder_bottom at 1.35 and 0.45 V, each from an on-chip buffer of at most 100 ohm output resistance with 50 pF on the pin (the benches use exactly that) |
| Bias | 10 uA into ibias |
| Load | the next stage, 1 pF a side sampled on phi2, its top plate opened at phi2a, its bottom plate returned in phase 1 from refp, refc or refn by the sign of its own code |
| Trim | a 9-bit code on trim0 … trim8, set once at 27 C and 1.8 V, reaching 9.57 to 10.20 mV either side of code 256 at the OTA input in steps of at most 44.35 uV (offset sigma 1.77 mV over 30 seeds, bounded at 1.95 mV), from the CI run of commit b6eabf3 |

## Ports

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | differential input |
| outp, outn | out | residue, 0.9 V ± 0.45 V a side |
| refp, refc, refn | in | DAC references |
| ladder_top, ladder_bottom | in | threshold ladder, vcmi divider and trim DAC |
| ibias | in | bias current |
| phi1, phi1a, phi2, phi2a | in | clock phases |
| t1 … t6 | out | comparator decisions, valid from phi2 to the next phi1, to be captured as phi2 falls |
| trim0 … trim8 | in | static offset trim code |
| vdd, vss | supply | |

The README has the levels of every port, the trim procedure and the encoder's
ports.

## Input drive

In phase 1 each input pin carries the four sampling units, the sub-ADC hold
and their switches, 7.1 pF a side at tt and 6.4 to 8.0 pF over the corners.
Every sample draws (V − 0.9 V)·C_in from each pin, because the units come
back from the DAC levels and the hold from its reset to 0.9 V in phase 2. The
driver must put that charge back within the sampling phase, whatever channel
came before, so the stage needs a buffered driver with a charge bucket at
each pin:

| Part | Figure, a side |
|---|---|
| Buffer | unity gain, 20 MHz bandwidth (one pole), 20 V/us slew rate, 50 ohm output resistance |
| Bucket resistor | 100 ohm from the buffer to the pin |
| Bucket capacitor | 20 pF from the pin to vss |
| Channel change | after phi1a has fallen and the sampling switches have opened (from 3.5 ns after phi1a in the bench) |

A driver without a buffer, for example a passive RC filter much slower than
the sample period, cannot return that charge between samples. The pin then
looks like 1/(f·C_in) to the common mode, about 250 kohm at 500 kS/s a channel
and 8.0 pF, and the source resistance R divides against it. Such a driver
must keep R·f·C_in ≤ 5e-4, with f the sample rate of one channel, which at
500 kS/s and 8.0 pF means R ≤ 125 ohm.

benches/input_capacitance.sp holds the clocks in phase 1 through the
fixture's 50 ohm, drives inp and inn in antiphase and takes
C = Im(I)/(2π·f) of the current into each pin at 1 MHz. The units and the
hold are the kit's MIM model at their drawn sizes, and the rest is the
junctions and gates of the switches, the comparator gates behind the hold and
the wire loads.

| Input capacitance a side (pF) | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Sampling units | 2.000 | 2.257 | 2.257 | 1.758 | 2.257 |
| Hold | 4.554 | 5.113 | 5.113 | 4.025 | 5.113 |
| Switches, gates and wires | 0.591 | 0.537 | 0.599 | 0.593 | 0.611 |
| Total | 7.144 | 7.906 | 7.968 | 6.376 | 7.980 |

The channel bench (benches/channel_settling.sp) drives the stage from that
driver. Two channels at +0.8 V and −0.8 V differential alternate every
conversion through a multiplexer of kit transmission gates, and each sample
is read on the sampling units as phi1a falls through vdd/2, against its own
channel. The own row channel_settling allows 0.22 mV, half an LSB at 12 bits,
at tt and ff_hot. Each channel change settles within 10 uV about 110 ns after
the multiplexer closes, and the kick of each sample within 10 uV about 50 ns
into phase 1.

| Channel settling (mV) | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Worst sample against its channel (error_mv) | 0.00113 | 0.00016 | 0.00048 | 0.00243 | 0.00214 |
| Pins at the same instant (pin_error_mv) | 0.00014 | 0.00002 | −0.00007 | 0.00025 | 0.00050 |

Both tables come from `signoff sim` of channel_settling and input_capacitance
at the five corners on commit 99b6dfb, outside CI, with every block from its
schematic and the OTA core and CMFB from their extracted layout, and with an
earlier next-stage load (four 250 fF units a side). The CI run of commit
b6eabf3, with the present load, read 0.00075 mV at tt and 0.00243 mV at
ff_hot (pins 0.00009 and 0.00025 mV). As ck1a
falls, the top-plate switches move the units by up to 1.7 mV for a few tenths
of a nanosecond, and the units keep 0.015 to 0.092 mV of it as a gain error
of the stage itself (note "Channel settling: the sample read inside the
top-plate edge").

## Results

Every row of the specification and the project's own rows, from one
`signoff run signoff/patvel.toml` inside `.ci/run` in a fresh clone. The
corners are tt (1.8 V, 27 C), ss_cold (1.71 V, −20 C), ss_hot (1.71 V, 85 C),
ff_hot (1.89 V, 85 C) and fs_hot (slow NMOS and fast PMOS, 1.71 V, 85 C), with
resistors and capacitors at their high (ss, fs) or low (ff) corner. The
mismatch rows are ten fixed-seed samples at tt, and
residue_mismatch_temperature takes the same ten seeds to ss_cold and ff_hot
with the code trimmed at 27 C and 1.8 V. The Source column says what was
simulated: the OTA core and CMFB from their extracted layout (capacitance
only) with every other block as schematic, the schematic alone, the
real-number model held against that stage (model_agreement), the model alone
with its parameters from those runs (model_sndr), or the logic. The noise is
an estimate from `.noise` in the amplification phase plus the sampling kT/C,
because ngspice has no periodic noise analysis.

<!-- results table: written by python3 -m measure.results, do not edit by hand -->
Figures of CI run of commit b6eabf3 (.ci/run in a fresh clone, 2026-12-21).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot | Mismatch samples | Status | Source |
|---|---|---|---|---|---|---|---|---|---|
| residue_typical | ≤ 0.05 %FS | 0.02525 |  |  |  |  |  | met | extracted OTA core and CMFB |
| residue | ≤ 0.1 %FS | 0.02525 | 0.01817 | 0.01231 | 0.03009 | 0.00489 |  | met | extracted OTA core and CMFB |
| residue_mismatch | ≤ 0.1 %FS |  |  |  |  |  | 0.02183 to 0.03723 (10) | met | extracted OTA core and CMFB |
| residue_stretch | ≤ 0.05 %FS (stretch) | 0.02525 | 0.01817 | 0.01231 | 0.03009 | 0.00489 |  | met (stretch) | extracted OTA core and CMFB |
| phase_margin_differential | ≥ 60 deg | 82.19 | 84.79 | 83.16 | 79.77 | 82.83 |  | met | extracted OTA core and CMFB |
| phase_margin_common_mode | ≥ 50 deg | 92.26 | 91.79 | 92.78 | 92.78 | 92.55 |  | met | extracted OTA core and CMFB |
| output_common_mode | ≤ 30 mV | 7.336 | 5.848 | 7.268 | 8.524 | 6.924 |  | met | extracted OTA core and CMFB |
| thresholds | ≤ 60 mV | 7.17 | 5.16 | 6.56 | 9.67 | 9 |  | met | schematic |
| thresholds_mismatch | ≤ 60 mV |  |  |  |  |  | 9.31 to 26.52 (10) | met | schematic |
| noise | ≤ 110 uV, at temp 85 | 97.43 | 94.21 | 94.21 | 103.5 | 93.57 |  | met | extracted OTA core and CMFB |
| supply_current | ≤ 0.8 mA | 0.3112 |  |  |  |  |  | met | extracted OTA core and CMFB |
| model_agreement | ≤ 0.02 %FS | 0.00088 | 0.00649 | 0.00262 | 0.00197 | 0.00139 |  | met | model against the stage, extracted OTA core and CMFB |
| model_sndr | ≥ 70 dB (stretch) | 71.08 | 71.39 | 70.98 | 70.73 | 71.11 |  | met (stretch) | model alone, parameters from the extracted OTA core and CMFB |
| encoder_bench | ≤ 0 codes | 0 |  |  |  |  |  | met | logic, Icarus |
| encoder_reset | ≤ 0 outputs | 0 |  |  |  |  |  | met | logic, Icarus |
| flow_violations | ≤ 0 markers | 0 |  |  |  |  |  | met | routed layout, OpenROAD |
| flow_setup_slack | ≥ 0 ns | 434.9 |  |  |  |  |  | met | routed layout, OpenROAD |
| flow_hold_slack | ≥ 0 ns | 0.31 |  |  |  |  |  | met | routed layout, OpenROAD |
| switch_resistance | ≤ 2000 ohm | 561.6 | 1702 | 1160 | 366.5 | 900.6 |  | met | schematic |
| clock_gap | ≥ 5 ns | 10.48 | 10.36 | 10.36 | 10.52 | 10.49 |  | met | schematic |
| clock_advance | ≥ 1 ns | 2.785 | 2.863 | 2.86 | 2.813 | 2.809 |  | met | schematic |
| hold_before_strobe | ≥ 0 ns | 0.7243 | 1.48 | 1.071 | 0.464 | 0.8054 |  | met | schematic |
| hold_after_top_plates | ≥ 0 ns | 0.172 | 0.219 | 0.2319 | 0.175 | 0.215 |  | met | schematic |
| dac_selects | ≤ 0 selects | 0 | 0 | 0 | 0 | 0 |  | met | schematic |
| threshold_driver_shift | ≤ 10 mV | 0.43 |  |  |  |  |  | met | schematic |
| ota_gain_swing | ≥ 86 dB | 99.09 | 99.07 | 96.47 | 95.46 | 86.98 |  | met | extracted OTA core and CMFB |
| output_common_mode_swing | ≤ 30 mV | 6.925 | 6.102 | 7.33 | 8.326 | 6.943 |  | met | extracted OTA core and CMFB |
| trim_monotonic | ≥ 0 uV |  |  |  |  |  | 100.8 to 310.6 (10) | met | schematic |
| residue_mismatch_temperature | ≤ 0.1 %FS |  |  |  |  |  | 0.00936 to 0.03144 (20) | met | extracted OTA core and CMFB |
| residue_supply | ≤ 0.1 %FS | 0.02408 |  |  | 0.0285 |  |  | met | extracted OTA core and CMFB |
| offset_sigma | ≤ 1.95 mV |  |  |  |  |  | sigma 1.769 of 30 | met | extracted OTA core and CMFB |
| trim_range | ≥ 8.78 mV | 9.895 | 9.569 | 10.1 | 10.16 | 10.2 |  | met | extracted OTA core and CMFB |
| trim_step | ≤ 50 uV | 44.32 | 44.35 | 44.25 | 44.3 | 44.25 |  | met | extracted OTA core and CMFB |
| channel_settling | ≤ 0.22 mV | 0.00075 |  |  | 0.00243 |  |  | met | extracted OTA core and CMFB |
<!-- end of results table -->

Since that run the encoder flow counts its port budgets from the mean clock
arrival and holds `code` to a stated receiver (see the README). `signoff sim`
of the flow bench on commit fad8af3 gave 434.936 ns of setup slack and
0.310 ns of hold slack.

Since that run the noise estimate counts the parasitic capacitance on each top
plate in the sampling kT/C. `signoff sim` of the noise bench on commit 60db102
gave 97.4 uV at tt, 94.2 uV at ss_cold and ss_hot, 103.5 uV at ff_hot and
93.6 uV at fs_hot, all at 85 C. The model takes this figure as noise_uv, and
`signoff sim` of the model bench on the same commit gave an SNDR of 70.79 dB
at ff_hot, against 70.96 dB in the table.

Since that run the trim_step row takes the largest of the mean step and the
single steps at mid-code and at both ends. `signoff sim` of the offset bench
on nominal devices gave 44.30 to 44.40 uV at the five corners (the mid-code
step). With mismatch the mid-code step reaches 63 uV in 30 seeds at tt, and
that spread is not a row.

The residue error is the largest |Vres − (4·Vin − D·Vref)| over 27 held
inputs: 0 V, ±0.9 V, and ±20 and ±80 mV around each threshold, read as phi2a
falls, in % of 1.8 V. model_agreement is the largest difference between the
model's residue and the stage's over the same inputs, with both run at the
same corner. SNDR is a stretch row and gates nothing.

## Supply

The rows above were run on an ideal supply. We also ran the stage behind a
package of 1 nH and 0.3 ohm in series in vdd and the same in vss, as a bond
wire or a shared on-chip rail gives it, with the references, clocks, input
and next stage left on the bench's ground (benches/residue_supply.sp). The
stage carries its own decoupling between vdd and vss (cell decap): 100 pF of
NMOS gate (128 gates of 10 × 10 um) in series with 4.6 ohm of res_high_po
(28 units of 5.73 × 1 um in parallel), close to √(L/C) of the 2 nH loop, so
the resonance near 355 MHz has a Q of 0.75 to 0.95 over the corners. Its
device area is 12,960 um², without spacing or contacts. A supply with more
inductance needs more decoupling, with its series resistance kept near
√(L/C).

The deck trims the stage behind the package, then judges 0 V, ±0.9 V and
20 mV either side of both outer thresholds. The figures below come from
`signoff sim` of commit 39b6f19 at corners tt, ss_cold, ss_hot, ff_hot and
fs_hot, on the schematic with the extracted OTA core and CMFB, with an
earlier next-stage load (four 250 fF units a side). The CI run of commit
b6eabf3, with the present load, read 0.0241 %FS at tt and 0.0285 %FS at
ff_hot, with 15.1 and 17.4 mV of ripple and 32.8 and 40.9 mV of ground
bounce. The ripple is
the peak-to-peak of vdd against the stage's vss over the seven held
conversions, and the ground bounce that of the stage's vss against the
bench's ground.

| Corner | Residue error | Rail ripple | Ground bounce |
|---|---|---|---|
| tt | 0.02198 %FS | 15.1 mV | 33.0 mV |
| ss_cold | 0.01609 %FS | 12.8 mV | 26.7 mV |
| ss_hot | 0.01068 %FS | 13.3 mV | 17.7 mV |
| ff_hot | 0.02207 %FS | 17.4 mV | 40.9 mV |
| fs_hot | 0.00770 %FS | 15.4 mV | 20.7 mV |

The own row residue_supply holds this error to 0.1 %FS at tt and ff_hot,
where the supply is highest and the edges and ringing largest. The note
"Residue: the stage behind its supply package" has the charge of each clock
edge behind the choice of 100 pF.

## Model

The model (`model/patvel.sv`) takes every figure from block runs made at the
corner it stands for, inside the same bench (see the README for the runs).
Its residue target is

    offset + gain·Vin − dac_gain·D·Vref + cubic·x³ + memory·previous,    x = 4·Vin − D·Vref

reached by slewing, then settling with tau_ns. These are the figures that the
run above gave it:

<!-- model parameters: written by python3 -m measure.results, do not edit by hand -->
Figures of CI run of commit b6eabf3 (.ci/run in a fresh clone, 2026-12-21).

| Parameter | Unit | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| gain |  | 4.00241 | 4.00207 | 4.00189 | 4.00124 | 4.00025 |
| dac_gain |  | 1.00056 | 1.00049 | 1.00046 | 1.00029 | 1.00006 |
| cubic | 1/V² | -0.000381 | -0.000463 | -0.000349 | 5.67e-05 | -0.000154 |
| memory |  | 2.08e-06 | -1.14e-05 | -5.04e-06 | 2.72e-06 | 1.24e-06 |
| offset | mV | 0.0818 | 0.109 | 0.0274 | -0.143 | 0.0293 |
| slew_v_per_ns | V/ns | 0.01643 | 0.0154 | 0.01449 | 0.01747 | 0.01391 |
| tau_ns | ns | 30.9 | 33.6 | 38.9 | 28.6 | 39.4 |
| latch_tau_ns | ns | 0.0955 | 0.119 | 0.138 | 0.0753 | 0.117 |
| noise_uv | uV | 88.7 | 80.8 | 94.2 | 103 | 93.6 |
| slew_v_per_ns × tau_ns | V | 0.508 | 0.517 | 0.563 | 0.501 | 0.548 |
| thresholds | mV | -555.3 -331.5 -109.4 109.4 331.5 555.3 | -557.3 -333.3 -110.3 110.3 333.3 557.3 | -555.9 -332.0 -109.6 109.6 332.0 555.9 | -552.8 -329.2 -108.3 108.3 329.2 552.8 | -553.5 -329.6 -108.1 108.1 329.6 553.5 |
<!-- end of model parameters -->

The closed-loop gain sits between 0.004 % below and 0.044 % above 4, and the
DAC step between 0.005 % below and 0.040 % above Vref, so the model's transfer at tt is a sawtooth of about
±0.4 LSB at 12 bits, one tooth a code D (see the INL below). The slew rate is
the steepest slope of the differential output, 10 ns and more into the phase.
With slew_v_per_ns × tau_ns between 0.50 V (ff_hot) and 0.56 V (ss_hot), as
the table gives it for the same run, a full-scale step slews for its first few
hundred millivolts and then settles.

The memory term is the share of the last residue that the stage keeps
through phase 1. It was 2 to 4e-4 while the Miller capacitors carried the
last residue on the first-stage nodes, and the phase-1 reset of those nodes
brings it near zero (the notes "Model: residue memory of the last cycle" and
"Residue memory: the Miller capacitors carry the last residue through phase 1").

## Plots

Every PNG in doc/plots is written by a make target, and each names its run in
its caption. `make datasheet-plots` draws the transistor and model plots from
the run folder of the run above (measure/datasheet.py) and writes the tables of
this page (measure/results.py). `make linearity` draws the INL and DNL.

![Residue transfer at tt](plots/residue_transfer.png)

The 27 held inputs at tt on the ideal 2.5-bit transfer. The residue stays
inside ±0.45 V except at the two full-scale inputs, where D is ±3 and the
residue is ±0.9 V.

![Residue error over the input, every corner](plots/residue_error.png)

The error of each held input at each corner, against the 0.05 % and 0.1 % FS
limits. The worst input is a full-scale one at every corner (−0.9 V at tt,
ss_hot and ff_hot, +0.9 V at ss_cold and fs_hot), where the output swings
furthest.

![Differential loop gain](plots/loop_gain.png)

The differential loop gain of the amplification network with a 1 pF load a
side, opened at both OTA inputs at once. The phase margin is in the legend.

![Noise](plots/noise.png)

The input-referred noise at 85 C, split into the network's `.noise` (referred
through the gain of 4) and the sampling kT/C, which add in quadrature.

![Model spectrum](plots/model_spectrum.png)

The model at tt with its noise term on, driving an ideal 10-bit back end: 65
cycles of a −1 dBFS tone in 65,536 samples (991.8 Hz at 1 MS/s), a coherent
record with no window.

![Model INL and DNL](plots/model_linearity.png)

INL and DNL of the model at tt from `make linearity`: 2^20 samples of a sine
of 1049 cycles (1000.4 Hz) at 0.05 dB over full scale, read by the code
density. The model keeps its noise term on, at the noise_uv of the tt run
(88.7 uV rms), as in the spectrum above. This record is too long for CI, so it
is a make target on the parameters of the run above, run once after it. It
read DNL of −0.12 to +0.27 LSB, INL of −0.25 to +0.25 LSB and no missing code.
The INL is the sawtooth of the gain and DAC errors. The DNL is mostly the
scatter of a histogram with 256 hits a code, about 1/√256 = 0.06 LSB rms.

![OTA layout](ota_layout.png)

The drawn OTA, ota_cmfb on top of ota_core as the floorplan stacks them, each
cell symmetric about its vertical centre line, from `make layout-picture` at
commit 3328432 (the scale bar is 20 um).

![OTA floorplan](ota_floorplan.png)

The OTA floorplan from `make floorplan` at the same commit. The trim is a
schematic block, and its footprint is estimated from its devices. The parent
wires give the estimated wire loads of cells/ota.spice.

## Encoder

The encoder (`rtl/encoder.sv`) merges D with the back end's code into
512·(D + 3) + B, with every register on the falling edge of phi2. Its bench
drives the model, an ideal back end and the encoder with comparator offsets
up to ±110 mV and with decisions forced to land after phi2 rises, and counts
the codes that differ from the ideal 12-bit code. The forced late decisions
are a test of the logic: with the latch figures fitted at the five corners a
comparator decides at most about 7 ns after phi1a falls, inside the 12 to 15 ns
gap before phi2 rises. The README has its ports,
latency and flow.

## What this datasheet does not cover

The crossed corners (sf, fs, ss at 1.89 V, ff at 1.71 V, passives against
transistors) were run once outside CI on commit 8b284ee, whose circuits are
those of the run above, and are in doc/crossed_corners.rst and
doc/crossed_corners_residue.rst. Every row in those tables held there, with
the residue at 0.0043 to 0.0239 % FS. No figure here comes from an extraction of
anything but the OTA core and CMFB, and the noise is an estimate.
