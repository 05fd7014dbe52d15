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
| Trim | a 9-bit code on trim0 … trim8, set once at 27 C and 1.8 V, reaching 9.57 to 10.20 mV either side of code 256 at the OTA input in mean steps of 38 to 41 uV (offset sigma 1.21 mV over 30 seeds, bounded at 1.95 mV), from the CI run of commit 573989d |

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
schematic and the OTA core and CMFB from their extracted layout. As ck1a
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
Figures of CI run of commit 573989d (.ci/run in a fresh clone, 2026-12-21).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot | Mismatch samples | Status | Source |
|---|---|---|---|---|---|---|---|---|---|
| residue_typical | ≤ 0.05 %FS | 0.02237 |  |  |  |  |  | met | extracted OTA core and CMFB |
| residue | ≤ 0.1 %FS | 0.02237 | 0.01383 | 0.00967 | 0.02186 | 0.00648 |  | met | extracted OTA core and CMFB |
| residue_mismatch | ≤ 0.1 %FS |  |  |  |  |  | 0.01919 to 0.03492 (10) | met | extracted OTA core and CMFB |
| residue_stretch | ≤ 0.05 %FS (stretch) | 0.02237 | 0.01383 | 0.00967 | 0.02186 | 0.00648 |  | met (stretch) | extracted OTA core and CMFB |
| phase_margin_differential | ≥ 60 deg | 82.19 | 84.79 | 83.16 | 79.77 | 82.83 |  | met | extracted OTA core and CMFB |
| phase_margin_common_mode | ≥ 50 deg | 92.26 | 91.8 | 92.78 | 92.78 | 92.55 |  | met | extracted OTA core and CMFB |
| output_common_mode | ≤ 30 mV | 7.317 | 5.834 | 7.267 | 8.551 | 6.9 |  | met | extracted OTA core and CMFB |
| thresholds | ≤ 60 mV | 2.96 | 1.43 | 2.9 | 4.97 | 5.34 |  | met | schematic |
| thresholds_mismatch | ≤ 60 mV |  |  |  |  |  | 5.89 to 19.32 (10) | met | schematic |
| noise | ≤ 110 uV, at temp 85 | 93.21 | 90.77 | 90.77 | 98.37 | 90 |  | met | extracted OTA core and CMFB |
| supply_current | ≤ 0.8 mA | 0.311 |  |  |  |  |  | met | extracted OTA core and CMFB |
| model_agreement | ≤ 0.02 %FS | 0.00089 | 0.00505 | 0.0017 | 0.00287 | 0.0012 |  | met | model against the stage, extracted OTA core and CMFB |
| model_sndr | ≥ 70 dB (stretch) | 71.31 | 71.57 | 71.16 | 70.96 | 71.22 |  | met (stretch) | model alone, parameters from the extracted OTA core and CMFB |
| encoder_bench | ≤ 0 codes | 0 |  |  |  |  |  | met | logic, Icarus |
| encoder_reset | ≤ 0 outputs | 0 |  |  |  |  |  | met | logic, Icarus |
| flow_violations | ≤ 0 markers | 0 |  |  |  |  |  | met | routed layout, OpenROAD |
| flow_setup_slack | ≥ 0 ns | 435.4 |  |  |  |  |  | met | routed layout, OpenROAD |
| flow_hold_slack | ≥ 0 ns | 0.305 |  |  |  |  |  | met | routed layout, OpenROAD |
| switch_resistance | ≤ 2000 ohm | 561.6 | 1702 | 1160 | 366.5 | 900.6 |  | met | schematic |
| clock_gap | ≥ 5 ns | 10.48 | 10.36 | 10.36 | 10.52 | 10.49 |  | met | schematic |
| clock_advance | ≥ 1 ns | 2.785 | 2.863 | 2.86 | 2.813 | 2.809 |  | met | schematic |
| hold_before_strobe | ≥ 0 ns | 0.7243 | 1.48 | 1.071 | 0.464 | 0.8054 |  | met | schematic |
| hold_after_top_plates | ≥ 0 ns | 0.172 | 0.219 | 0.2319 | 0.175 | 0.215 |  | met | schematic |
| dac_selects | ≤ 0 selects | 0 | 0 | 0 | 0 | 0 |  | met | schematic |
| threshold_driver_shift | ≤ 10 mV | 0.43 |  |  |  |  |  | met | schematic |
| ota_gain_swing | ≥ 86 dB | 99.08 | 99.07 | 96.47 | 95.46 | 86.98 |  | met | extracted OTA core and CMFB |
| output_common_mode_swing | ≤ 30 mV | 7.042 | 6.105 | 7.337 | 8.178 | 6.894 |  | met | extracted OTA core and CMFB |
| trim_monotonic | ≥ 0 uV |  |  |  |  |  | 100.8 to 310.6 (10) | met | schematic |
| residue_mismatch_temperature | ≤ 0.1 %FS |  |  |  |  |  | 0.00726 to 0.02652 (20) | met | extracted OTA core and CMFB |
| offset_sigma | ≤ 1.95 mV |  |  |  |  |  | sigma 1.208 of 30 | met | extracted OTA core and CMFB |
| trim_range | ≥ 8.78 mV | 9.898 | 9.572 | 10.1 | 10.16 | 10.2 |  | met | extracted OTA core and CMFB |
| trim_step | ≤ 50 uV | 39.51 | 38.36 | 40.3 | 40.45 | 40.65 |  | met | extracted OTA core and CMFB |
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
fs_hot, on the schematic with the extracted OTA core and CMFB. The ripple is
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
Figures of CI run of commit 573989d (.ci/run in a fresh clone, 2026-12-21).

| Parameter | Unit | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| gain |  | 4.00174 | 4.00127 | 4.00122 | 4.00093 | 3.99982 |
| dac_gain |  | 1.00039 | 1.0003 | 1.0003 | 1.00021 | 0.99995 |
| cubic | 1/V² | -0.000241 | -0.000223 | -0.000193 | 6.2e-05 | -5.31e-05 |
| memory |  | -2.83e-06 | -2.08e-05 | -9.56e-06 | 2.3e-06 | 3.5e-06 |
| offset | mV | 0.075 | 0.106 | 0.0251 | 0.0397 | 0.0258 |
| slew_v_per_ns | V/ns | 0.01643 | 0.01539 | 0.01446 | 0.01747 | 0.01388 |
| tau_ns | ns | 30.9 | 33.6 | 38.9 | 28.7 | 39.4 |
| latch_tau_ns | ns | 0.0953 | 0.118 | 0.138 | 0.0754 | 0.117 |
| noise_uv | uV | 84.9 | 78.1 | 90.8 | 98.4 | 90 |
| slew_v_per_ns × tau_ns | V | 0.508 | 0.517 | 0.562 | 0.501 | 0.547 |
| thresholds | mV | -560.3 -334.5 -110.3 110.3 334.5 560.3 | -561.9 -336.1 -111.2 111.2 336.1 561.9 | -560.3 -334.6 -110.5 110.5 334.6 560.3 | -558.4 -332.5 -109.4 109.4 332.5 558.4 | -557.8 -332.2 -109.0 109.0 332.2 557.8 |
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
(84.9 uV rms), as in the spectrum above. This record is too long for CI, so it
is a make target on the parameters of the run above, run once after it. It
read DNL of −0.12 to +0.18 LSB, INL of −0.20 to +0.19 LSB and no missing code.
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
