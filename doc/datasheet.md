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
| Input | 0.9 V ± 0.45 V a side, 1.8 V peak-to-peak differential, through 100 ohm a side in the benches |
| References | refp, refc, refn at 1.35, 0.9, 0.45 V, ladder_top and ladder_bottom at 1.35 and 0.45 V, each through 10 ohm with 1 nF |
| Bias | 10 uA into ibias |
| Load | the next stage, 1 pF a side sampled on phi2 |
| Trim | a 9-bit code on trim0 … trim8, set once at 27 C and 1.8 V |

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

## Results

Every row of the specification and the project's own rows, from one
`signoff run signoff/patvel.toml` inside `.ci/run` in a fresh clone. The
corners are tt (1.8 V, 27 C), ss_cold (1.71 V, −20 C), ss_hot (1.71 V, 85 C),
ff_hot (1.89 V, 85 C) and fs_hot (slow NMOS and fast PMOS, 1.71 V, 85 C), with
resistors and capacitors at their high (ss, fs) or low (ff) corner. The mismatch rows are ten fixed-seed samples at tt, and
residue_mismatch_temperature takes the same ten seeds to ss_cold and ff_hot
with the code trimmed at 27 C and 1.8 V. The Source column says what was
simulated: the OTA core and CMFB from their extracted layout (capacitance
only) with every other block as schematic, the schematic alone, the
real-number model held against that stage, or the logic. The noise is an
estimate from `.noise` in the amplification phase plus the sampling kT/C,
because ngspice has no periodic noise analysis.

<!-- results table: written by python3 -m measure.results, do not edit by hand -->
Figures of the CI run of commit d1f7f82 (signoff run inside .ci/run in a fresh clone, 2026-12-20, 3449 s).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Mismatch samples | Status | Source |
|---|---|---|---|---|---|---|---|---|
| residue_typical | ≤ 0.05 %FS | 0.02129 |  |  |  |  | met | extracted OTA core and CMFB |
| residue | ≤ 0.1 %FS | 0.02129 | 0.01086 | 0.01234 | 0.0197 |  | met | extracted OTA core and CMFB |
| residue_mismatch | ≤ 0.1 %FS |  |  |  |  | 0.02014 to 0.04688 (10) | met | extracted OTA core and CMFB |
| residue_stretch | ≤ 0.05 %FS (stretch) | 0.02129 | 0.01086 | 0.01234 | 0.0197 |  | met (stretch) | extracted OTA core and CMFB |
| phase_margin_differential | ≥ 60 deg | 85.74 | 87.56 | 86.42 | 84.49 |  | met | extracted OTA core and CMFB |
| phase_margin_common_mode | ≥ 50 deg | 92.05 | 91.69 | 92.18 | 92.14 |  | met | extracted OTA core and CMFB |
| output_common_mode | ≤ 30 mV | 4.641 | 2.622 | 3.818 | 6.699 |  | met | extracted OTA core and CMFB |
| thresholds | ≤ 60 mV | 3.08 | 1.5 | 2.96 | 5.1 |  | met | schematic |
| thresholds_mismatch | ≤ 60 mV |  |  |  |  | 5.89 to 19.99 (10) | met | schematic |
| noise | ≤ 110 uV, at temp 85 | 91.36 | 89.06 | 89.06 | 96.22 |  | met | extracted OTA core and CMFB |
| supply_current | ≤ 0.8 mA | 0.3189 |  |  |  |  | met | extracted OTA core and CMFB |
| model_agreement | ≤ 0.02 %FS | 0.00824 | 0.00801 | 0.00492 | 0.01071 |  | met | model against the stage, extracted OTA core and CMFB |
| model_sndr | ≥ 70 dB (stretch) | 71.06 | 71.26 | 71.01 | 70.88 |  | met (stretch) | model against the stage, extracted OTA core and CMFB |
| encoder_bench | ≤ 0 codes | 0 |  |  |  |  | met | logic, Icarus |
| encoder_reset | ≤ 0 outputs | 0 |  |  |  |  | met | logic, Icarus |
| flow_violations | ≤ 0 markers | 0 |  |  |  |  | met | routed layout, OpenROAD |
| flow_setup_slack | ≥ 0 ns | 435.4 |  |  |  |  | met | routed layout, OpenROAD |
| flow_hold_slack | ≥ 0 ns | 0.305 |  |  |  |  | met | routed layout, OpenROAD |
| switch_resistance | ≤ 2000 ohm | 561.6 | 1702 | 1160 | 366.5 |  | met | schematic |
| clock_gap | ≥ 5 ns | 10.48 | 10.37 | 10.39 | 10.55 |  | met | schematic |
| clock_advance | ≥ 1 ns | 2.774 | 2.831 | 2.816 | 2.823 |  | met | schematic |
| dac_selects | ≤ 0 selects | 0 | 0 | 0 | 0 |  | met | schematic |
| threshold_driver_shift | ≤ 10 mV | 0.12 |  |  |  |  | met | schematic |
| trim_monotonic | ≥ 0 uV |  |  |  |  | 85.7 to 263.9 (10) | met | schematic |
| residue_mismatch_temperature | ≤ 0.1 %FS |  |  |  |  | 0.00691 to 0.03854 (20) | met | extracted OTA core and CMFB |
<!-- end of results table -->

The residue error is the largest |Vres − (4·Vin − D·Vref)| over 27 held
inputs: 0 V, ±0.9 V, and ±20 and ±80 mV around each threshold, read as phi2a
falls, in % of 1.8 V. model_agreement is the largest difference between the
model's residue and the stage's over the same inputs, with both run at the
same corner. SNDR is a stretch row and gates nothing.

## Model

The model (`model/patvel.sv`) takes every figure from block runs made at the
corner it stands for, inside the same bench (see the README for the runs).
Its residue target is

    offset + gain·Vin − dac_gain·D·Vref + cubic·x³ + memory·previous,    x = 4·Vin − D·Vref

reached by slewing, then settling with tau_ns. These are the figures that the
run above gave it:

<!-- model parameters: written by python3 -m measure.results, do not edit by hand -->
Figures of the CI run of commit d1f7f82 (signoff run inside .ci/run in a fresh clone, 2026-12-20, 3449 s).

| Parameter | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| gain |  | 4.00202 | 4.0022 | 4.00166 | 4.00054 |
| dac_gain |  | 1.00045 | 1.00055 | 1.00042 | 1.0001 |
| cubic | 1/V² | -0.000245 | -0.000369 | -0.000208 | 0.000144 |
| memory |  | 0.000308 | 0.00022 | 0.000204 | 0.000373 |
| offset | mV | -0.0391 | -0.0161 | -0.0783 | -0.0652 |
| slew_v_per_ns | V/ns | 0.01795 | 0.0159 | 0.01544 | 0.01942 |
| tau_ns | ns | 29 | 30.5 | 37.4 | 29.7 |
| latch_tau_ns | ns | 0.0959 | 0.119 | 0.14 | 0.0751 |
| noise_uv | uV | 83.4 | 76.8 | 89.1 | 96.2 |
| thresholds | mV | -560.3 -334.4 -110.3 110.3 334.4 560.3 | -561.9 -336.0 -111.2 111.2 336.0 561.9 | -560.3 -334.5 -110.4 110.4 334.5 560.3 | -558.4 -332.4 -109.2 109.2 332.4 558.4 |
<!-- end of model parameters -->

The closed-loop gain sits 0.013 to 0.055 % above 4 and the DAC step 0.010 to
0.055 % above Vref, so the model's transfer at tt is a sawtooth of about
±0.4 LSB at 12 bits, one tooth a code D (see the INL below). The slew rate is
the steepest slope of the differential output, 10 ns and more into the phase.
With slew_v_per_ns·tau_ns between 0.52 and 0.58 V, a full-scale step slews
for its first few hundred millivolts and then settles.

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
limits. The worst input is +0.9 V at tt, where the output swings furthest,
317.5 mV at ss_cold, and −642.5 mV at ss_hot and ff_hot, the input that
follows −0.9 V, where the stage's memory of the last residue adds to the
error.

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
density. This record is too long for CI, so it is a make target on the
parameters of the run above, run once after it. It read DNL of −0.12 to
+0.19 LSB, INL of −0.40 to +0.40 LSB and no missing code. The INL is the
sawtooth of the gain and DAC errors. The DNL is mostly the scatter of a
histogram with 256 hits a code, about 1/√256 = 0.06 LSB rms.

![OTA layout](ota_layout.png)

The drawn OTA core (left) and CMFB (right), from `make layout-picture`.

## Encoder

The encoder (`rtl/encoder.sv`) merges D with the back end's code into
512·(D + 3) + B, with every register on the falling edge of phi2. Its bench
drives the model, an ideal back end and the encoder with comparator offsets
up to ±110 mV and with comparators that decide after phi2 rises, and counts
the codes that differ from the ideal 12-bit code. The README has its ports,
latency and flow.

## What this datasheet does not cover

The crossed corners (sf, fs, ss at 1.89 V, ff at 1.71 V, passives against
transistors) were run once outside CI on commit cc6f994 and are in
doc/crossed_corners.rst and doc/crossed_corners_residue.rst. Every row held
there, with the residue at 0.011 to 0.028 % FS. No figure here comes from an extraction of
anything but the OTA core and CMFB, and the noise is an estimate.
