# Patvel

Patvel is the first stage of a 12-bit, 1 MS/s pipeline ADC on SKY130 at 1.8 V.
It is a fully differential 2.5-bit MDAC with its sub-ADC: it samples a 1.8 V
peak-to-peak differential input on four 0.5 pF MIM units per side, resolves a
3-bit code with RSD redundancy, and hands a residue of 4·Vin − D·Vref
(D = −3…+3, Vref = 0.9 V differential) to the next stage. Full scale is 1.8 V
peak-to-peak differential at the stage output, so 0.05 % FS is 0.9 mV.

```
 inp,inn ──┬───────────────► mdac ────────────► ota ──────────► outp,outn
           │        (4 × 0.5 pF a side, bottom-  (two-stage, two   (1 pF next
           │         plate lvt switches, top      SC CMFB loops,    stage a side)
           │         plates at vcmi = 0.6 V)      drawn core)
           │                  ▲ DAC selects   ▲ phases  ▲ bias   ▲ trim pair
           ▼                  │               │         │        │
  subadc: hold (4.5 pF a side) ─► ladder + 6 StrongARM ─► daclogic    bias ◄── ibias 10 uA
          latches ──► t[6:1]                                     trim DAC ◄── trim0 … trim8
  phi1, phi1a, phi2, phi2a ──► clocks (kit standard cells) ──► every switch and strobe
```

## Set-up

The project needs the SKY130 kit and these tools on the PATH. The versions are
the ones on the design machines.

| Tool | Version | Used for |
|---|---|---|
| SKY130 kit (sky130A) under $PDK_ROOT | | device models, standard cells, KLayout layer colours |
| ngspice with its shared library, libngspice | 45 | every bench; the threshold search loads libngspice |
| signoff | | the sign-off of every row |
| Magic, netgen | 8.3, 1.5 | DRC, extraction and LVS of the drawn OTA |
| KLayout | 0.30 | DRC and the layout picture |
| Icarus Verilog (iverilog, vvp) | 13.0 | the stage model and the encoder benches |
| Yosys, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME | 0.69, 26Q2 | the encoder's flow |
| Python | 3.11 or later | tables, layout, measurements and plots |

PDK_ROOT must hold sky130A, and FLOW_HOME must be the flow folder of
OpenROAD-flow-scripts, the one with its Makefile. libngspice must be built
with `--with-ngshared` and lie where the loader finds it (or on
LD_LIBRARY_PATH). The Python packages come from PyPI:

    python3 -m pip install pytest numpy gdstk matplotlib

From the top of a clone, we then build, test and sign off with three commands:

    export PDK_ROOT=<folder with sky130A> FLOW_HOME=<OpenROAD-flow-scripts>/flow
    make all
    make test
    make signoff

| Command | Does | Time |
|---|---|---|
| `make all` | gm/ID and delay tables in build/tables, GDS of ota_core and ota_cmfb in build/gds, and the check of the OTA's wire loads against that layout | 120 s on three cores |
| `make test` | the pytest tests of the measurement code and the floorplan | 10 s |
| `make signoff` | `signoff run` of signoff/ota.toml, then of signoff/patvel.toml | about 95 minutes on eight cores |
| `make residue-tt` | the residue bench alone at tt, without mismatch | about 9 minutes alone, 12 with the machine loaded |

The first two were timed in a fresh clone on a shared eight-core machine. The
sign-off time comes from the CI run of commit b6eabf3 (5797 s for the whole
CI job at five corners, 611 minutes of single-core simulation in
doc/runtimes.rst and 851 s of planted faults), and the residue time from doc/runtimes.rst. Every target
that runs a stage bench (`residue-tt`, `signoff`, `crossed`,
`crossed-residue`) first builds the layout, because the benches simulate the
extracted OTA cells.

A sign-off prints each check as it ends, and the spec check, which holds every
bench, takes most of the hour. We send the output to a file and follow the
bench runs themselves:

    make signoff > build/signoff.log 2>&1 &
    tail -f build/signoff.log
    ls -t build/signoff/patvel/spec/*/*/*.log | head
    tail -f build/signoff/patvel/spec/residue/tt/trim.log

Each run has a folder build/signoff/patvel/spec/BENCH/RUN, where RUN is the
corner (tt), a mismatch sample (tt_sample_3) or another condition
(ff_hot_temp_85). It holds the deck (run.sp), the command line (run.log.cmd),
the netlist of every cell with its view (cells.spice) and ngspice's output
(run.log), written line by line as the run goes. A command bench (thresholds,
model, encoder, flow) writes command.log in place of run.log, and the residue
benches add trim.log, one line a step of the trim search. `make residue-tt`
runs in build/signoff/patvel.sim.residue/spec/residue/tt.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | the only supply |
| inp, inn | in | 0.9 V ± 0.45 V each | differential input, 1.8 V peak-to-peak, from a buffered driver with a charge bucket (datasheet, Input drive) |
| refp, refc, refn | in | 1.35, 0.9, 0.45 V | DAC references, switched charge only |
| ladder_top, ladder_bottom | in | 1.35, 0.45 V | threshold ladder, vcmi divider and trim DAC, about 53 uA |
| ibias | in | 10 uA | bias current into a diode-connected NMOS |
| phi1, phi1a, phi2, phi2a | in | 0 to vdd | 1 MHz non-overlapping phases, the advanced ones fall first |
| trim0 … trim8 | in | 0 or vdd | OTA offset trim code, trim8 the most significant bit, static |
| outp, outn | out | 0.9 V ± 0.45 V each | residue into 1 pF a side |
| t1 … t6 | out | 0 or vdd | comparator decisions (t1 lowest threshold), valid from phi2 to the next phi1 |

The sub-ADC decides as phi1a falls, and its SR latches hold the code through
phi2. A comparator that resolves late can still change its latch just after
phi2 rises, so logic that registers t[6:1] must capture it on the falling edge
of phi2, when the latches and the DAC have long agreed.

The trim pins cancel the OTA offset. Each part is trimmed once, at 27 C and
1.8 V with the input at 0 V, by a successive-approximation search on the
residue, and keeps its code over temperature and supply. A rising code lowers
outp − outn by about 0.18 mV, and code 256 is near zero trim. The trim voltage
is a fraction of the ladder span, so ladder_top and ladder_bottom also feed the
trim DAC.

The range is sized from the offset itself. benches/offset.sp finds the OTA
input that balances the outputs, with the extracted core, at codes 256, 0
and 511. Over 30 fixed seeds at tt the offset at code 256 has a sigma of
1.77 mV (−4.15 to +4.39 mV) in the CI run of commit b6eabf3 (see Results).
The row offset_sigma bounds it at 1.95 mV, which was set above the 95 %
confidence limit of the 1.21 mV of an earlier run, so the bound now has
little room. The trim reaches 9.57 mV (ss_cold) to 10.20 mV either side of
code 256 at the OTA input, at least 4.5 times that bound, and its largest
step is 44.35 uV. The single step at
mid-code is the largest on nominal devices, 44.3 to 44.4 uV at the five
corners, and the end steps are 29 to 35 uV, because the auxiliary pair
compresses (`signoff sim` of the offset bench after the CI run of commit
573989d). With mismatch
the mid-code step reaches 63 uV, over 50 uV in 6 of 30 seeds, where the R-2R
part hands over to a thermometer leg. That spread is not repaired (note
"Trim: range against the pair's linearity and the OTA's gain").

## Results

CI signs off both configurations, signoff/patvel.toml (the stage) and
signoff/ota.toml (the drawn OTA alone). The figures below come from
`signoff run` inside `.ci/run` in a fresh clone of commit b6eabf3 (run of
2026-12-21, 5797 s on 8 cores), where both ended `SIGNOFF PASS` and the
pending list was empty. The OTA's core and CMFB networks are simulated from
their extracted layout (capacitance only), every other block from its
schematic. The stage benches drive each reference and ladder pin through the
hub's buffer (100 ohm and 50 pF), and the next stage returns its plates from
the references by its own code (see the datasheet's operating conditions).

The locked corners are in the table below.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow NMOS and PMOS | 1.71 V | −20 C | high |
| ss_hot | slow NMOS and PMOS | 1.71 V | 85 C | high |
| ff_hot | fast NMOS and PMOS | 1.89 V | 85 C | low |
| fs_hot | slow NMOS, fast PMOS | 1.71 V | 85 C | high |

The mismatch rows are ten fixed-seed samples, each trimmed in its own run at
27 C and 1.8 V. The noise is an estimate from `.noise` in the amplification
phase plus the sampling kT/C (with the top-plate parasitic), because ngspice
has no periodic noise analysis. The datasheet,
[doc/datasheet.md](doc/datasheet.md), has every row at every corner with its
plots.

signoff's own table of signoff/patvel.toml says "met on the schematic" for
every row. It says so whenever any cell of a bench is simulated from its
schematic, and in every stage bench most cells are. The OTA's cells, ota_core
and ota_cmfb, are still simulated from their extraction, as the cells.spice of
each run folder states ("ota_core, extracted by Magic"). The Status column
below gives the view of each row from those files.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| residue_typical | ≤ 0.05 %FS | 0.0253 %FS | tt | | met, extracted core |
| residue | ≤ 0.1 %FS | 0.0301 %FS | ff_hot | 0.0049 to 0.0301 | met, extracted core |
| residue_mismatch | ≤ 0.1 %FS | 0.0372 %FS | tt sample | 0.0218 to 0.0372 | met, extracted core |
| residue_stretch | ≤ 0.05 %FS | 0.0301 %FS | ff_hot | | met (stretch), extracted core |
| phase_margin_differential | ≥ 60° | 79.8° | ff_hot | 79.8 to 84.8 | met, extracted core |
| phase_margin_common_mode | ≥ 50° | 91.8° | ss_cold | 91.8 to 92.8 | met, extracted core |
| output_common_mode | ≤ 30 mV | 8.5 mV | ff_hot | 5.7 to 8.5 | met, extracted core |
| thresholds | ≤ 60 mV | 9.7 mV | ff_hot | 5.2 to 9.7 | met, schematic |
| thresholds_mismatch | ≤ 60 mV | 26.5 mV | tt sample | 9.3 to 26.5 | met, schematic |
| noise (85 C) | ≤ 110 uV | 103.5 uV | ff_hot | 93.6 to 103.5 | met, extracted core, estimate |
| supply_current | ≤ 0.8 mA | 0.311 mA | tt | | met, extracted core |
| model_agreement | ≤ 0.02 %FS | 0.0065 %FS | ss_cold | 0.0009 to 0.0065 | met, model against the extracted core |
| model_sndr | ≥ 70 dB | 70.7 dB | ff_hot | 70.7 to 71.4 | met (stretch), model |
| encoder_bench | 0 codes | 0 | tt | | met, Icarus |
| encoder_reset | 0 outputs | 0 | tt | | met, Icarus |
| flow_violations | 0 markers | 0 | | | met, routed with OpenROAD |
| flow_setup_slack | ≥ 0 ns | 434.9 ns | slow and fast, 5 % derate | | met |
| flow_hold_slack | ≥ 0 ns | 0.310 ns | slow and fast, 5 % derate | | met, with the receiver of the Encoder section |

The thresholds moved from 5.3 to 9.7 mV against the last run with 10 ohm
references, because the ladder's 52 uA drops about 5 mV in each 100 ohm of
the hub's buffer and compresses the taps. The noise row rose with the
top-plate parasitic in the kT/C term, and ff_hot is now above the 100 uV
design target of item L2 in the design review (note "Noise: the kT/C term
left out the top-plate parasitic").

The project adds rows of its own, all met in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| residue_supply, residue behind 1 nH and 0.3 ohm in vdd and in vss | ≤ 0.1 %FS | 0.0285 %FS | ff_hot | met, extracted core (0.0241 at tt) |
| channel_settling, each sample against its own channel, ±0.8 V channels in turn | ≤ 0.22 mV | 0.0024 mV | ff_hot | met, extracted core (0.0008 at tt) |
| ota_gain_swing, OTA gain with the outputs at ±0.45 V a side | ≥ 86 dB | 87.0 dB | fs_hot | met, extracted core (up to 99.1 dB) |
| output_common_mode_swing, output CM error with the outputs at ±0.45 V differential | ≤ 30 mV | 8.3 mV | ff_hot | met, extracted core (6.1 to 8.3 mV) |
| offset_sigma, sigma of the OTA input offset over 30 seeds | ≤ 1.95 mV | 1.77 mV | tt | met, extracted core |
| trim_range, smaller reach of the trim either side of code 256 at the OTA input | ≥ 8.78 mV | 9.57 mV | ss_cold | met, extracted core (up to 10.20 mV) |
| trim_step, largest of the mean step and the single steps at mid-code and the ends | ≤ 50 uV | 44.3 uV | ss_cold | met, extracted core (from 44.25 uV) |
| residue_mismatch_temperature, the ten seeds trimmed at 27 C and 1.8 V | ≤ 0.1 %FS | 0.0314 %FS | ff_hot sample | met, extracted core (from 0.0094) |
| trim_monotonic, smallest step of the trim DAC's gate voltage over 512 codes | ≥ 0 | 100.8 uV | tt sample | met, schematic (up to 310.6 uV) |
| threshold_driver_shift, 25 against 400 ohm | ≤ 10 mV | 0.43 mV | tt | met, schematic |
| switch_resistance, smallest transmission gate at 0.9 V | ≤ 2000 ohm | 1702 ohm | ss_cold | met, schematic |
| clock_gap, non-overlap of the buffered phases | ≥ 5 ns | 10.36 ns | ss_cold | met, schematic |
| clock_advance, buffered phi1a ahead of phi1 | ≥ 1 ns | 2.79 ns | tt | met, schematic |
| hold_before_strobe, sub-ADC hold open before the strobe | ≥ 0 ns | 0.46 ns | ff_hot | met, schematic |
| hold_after_top_plates, hold pfets off after the top plates open | ≥ 0 ns | 0.17 ns | tt | met, schematic |
| dac_selects, wrong selects over codes −3 to +3 | ≤ 0 | 0 | every corner | met, schematic |

offset_sigma read 1.21 mV in the CI run of commit 573989d and 1.77 mV here,
near its 1.95 mV bound. The operating-point fixture of the offset bench now
has the reference buffer's five MIM capacitors ahead of the OTA, and the
trim codes of the residue samples spread wider too (187 to 306, was 220 to
296). With the 50 pF as ideal capacitors the offset bench reads 1.208 mV
again, with or without the 100 ohm, so the kit capacitors' own mismatch
changes each seed's draw, and the two figures are two samples of the same
circuit (note "Offset sigma: 1.21 or 1.77 mV from the same circuit").

The gain_swing bench also prints the vds of each first-stage device beside
the vdsat of a kit device of the schematic's size at the same terminal
voltages. In this run the input pair was 50 mV (ss_cold) to 74 mV over vdsat
and its cascode 85 mV (fs_hot) to 485 mV.

The trim search ended on code 255 at four corners and 256 at ff_hot without
mismatch, and on codes 187 to 306 in the ten samples. Every trimmed deck
printed that its judged analysis ran at the corner's temperature. The planted
faults were caught: `cmfb_reference_swap` (the output CMFB refreshed from
vrep, drawn into the layout) fails output_common_mode with 243.5 to 333.8 mV,
`comparator_tap_copy` (comparator 2 wired to the taps of comparator 3, which
moves a threshold that the model takes) fails thresholds with 232.5 to
235.4 mV, `capture_rising_edge` (t registered as phi2 rises) fails
encoder_bench with 239 codes, and `mim_top_via` (the via3 of each Miller
capacitor unit's top plate left out) fails LVS of ota_core. What the tap
fault does to the model is in doc/model_fault.rst (`make model-fault`, run
once outside CI: the model's SNDR falls from 71.08 to 31.43 dB at tt). The
ladder, the vcmi divider and the trim DAC draw 52.1 uA at tt from the ladder
pins, beside the supply current. Run times of every bench are in
doc/runtimes.rst.

The crossed corners (slow and cold at 1.89 V, fast and hot at 1.71 V, passives
against transistors, sf and fs at both temperature ends, fs hot with typical
passives) were run once outside CI with `make crossed` and
`make crossed-residue`, on commit 8b284ee, whose circuits are those of the CI
run above. Every row in their tables held at all eight crossings. The residue
there read 0.0043 to 0.0239 %FS (sf_cold the worst), ota_gain_swing 87.17 dB
at the least, at fs_hot_rc_typical, and the noise estimate 100.9 uV at the
most, at ss_cold_rc_low taken to 85 C (doc/crossed_corners.rst and
doc/crossed_corners_residue.rst). threshold_driver_shift, which its bench
prints at tt only, has no figure there, so `signoff sim` reports it unmeasured
and the make target says that some rows missed or failed.

## OTA layout

The OTA's two leaf cells are drawn by two short gdstk scripts,
`layout/ota_core.py` and `layout/ota_cmfb.py`, on the device primitives of
`layout/devices.py` (transistor strips, resistor bars, MIM units, vias and
guard rings). They write build/gds/ota_core.gds and build/gds/ota_cmfb.gds
(`make layout`, which `make all` also runs). The GDS is never committed.
Each script draws its cell symmetric about a vertical centre line at x = 0.
The left half is drawn from the p-side devices and the right half is its
mirror with every p net swapped for its n net, so both halves of every
differential net see the same wiring. The wiring is drawn explicitly in each
script, without a router.

![ota_core (bottom) and ota_cmfb (top), stacked as in the floorplan](doc/ota_layout.png)

| Devices | Drawn as |
|---|---|
| tail and tail cascode | six 60 um fingers straddling the centre line between two halves of the cascode, in one n-well on vdd |
| input pair | one row D ABBA D of two-finger units (25 um fingers), the dummies tied to the tail, in one n-well on vdd |
| PMOS cascodes | eight 30 um fingers, a cross-quad of four wells (AB over BA), each well on its own source (dp or dn) |
| NMOS cascodes and first-stage loads | four fingers each, two cross-quads in one vss ring, the loads nearest cm1 |
| degeneration | each resistor as two series bars of 2.85 × 26 um, one row D A B B A D with the dummies on vss |
| second stages, nulling resistors | the p side's in the left column and the n side's mirrored in the right |
| Miller capacitors | four 17.15 um units a side, ABBA down the left column and BAAB down the right |
| CMFB networks | the output loop in the outer columns and the first-stage loop in the inner ones, with a vss shield between them; the first-stage reset on the centre line |

Every guard ring is contacted along its whole length, tap to li to a met1
ring, and wires cross the rings on met2 or above. No wire of outp, outn or cmo
runs beside or across cm1, the gate of the first-stage loads (note "OTA
layout: output CM loop inverted by 0.8 fF into cm1"). The splitting of the
degeneration into two bars adds one head resistance each, so the bias cell
builds its replicas from the same 26 um bar (note "OTA core: split
degeneration shifted the output common mode").

### Floorplan and wire loads

ota_cmfb sits on top of ota_core with their centre lines aligned, and the
trim sits beside the core. Every net between the two drawn cells has a met3
pin on their facing edges at the same x, so it crosses the 4 um gap as a
straight wire. The core's bottom edge carries dp, dn, vbt and vbpc into a
channel below it, one track each with a vss shield between tracks, that runs
to the trim. The inputs, vbnc and vcp leave the same edge downward, towards
the MDAC and the bias.

![OTA floorplan](doc/ota_floorplan.png)

| Edge | Pins, x from the centre line in um |
|---|---|
| ota_core top, facing ota_cmfb | outp −14, cmo −10 and +10, o1p −5, cm1 0, o1n +5, outn +14 |
| ota_core bottom | vbnc 0, vbt ±3, vbpc ±6, inp −9, inn +9, dp −12, dn +12, vcp ±15, vss ±18, vdd ±21 |
| ota_cmfb bottom, facing ota_core | the same seven as the core's top |
| ota_cmfb top | refc −23.7, vbp −19.0, ck1 −13.6, vrep −8.3, vdd −1.7, vss +1.7, vbn1 +8.3, ck2 +13.6, ck1_b +18.0, ck2_b +22.7 |

`layout/floorplan.py` reads both GDS files for their size and pins, estimates
the trim's footprint from the devices of its schematic, places the three
blocks and routes the parent wires. Each wire is met3 of 0.4 um, with the
area and fringe capacitance to substrate and the sidewall coupling to its
nearest parallel neighbour taken from the coefficients of Magic's sky130A
tech file. The result is the subcircuit ota_wires at the end of
cells/ota.spice, written with the picture by `make floorplan RUN="commit
1234567"`. The ota wrapper instantiates it, and so do benches/loop.sp and
benches/gain_swing.sp, which build the OTA from its cells. `make layout` fails
when the committed loads are not those of the layout it has just drawn. The
largest loads are the channel's: about 4 to 6.5 fF on dp, dn, vbt and vbpc,
and 3 to 9 fF from each of them to its vss shields. The nets between the drawn
cells carry 0.35 fF each (0.7 fF for cmo). The nets that leave the OTA at its
outline (the clocks, refc and the CMFB levels on ota_cmfb's top edge, the
ladder pins and the trim code on the trim's outer edges) have no wire inside
the OTA, and their wires belong to the floorplan of the stage, which is not
drawn yet.

### Checks

`signoff run signoff/ota.toml` checks the drawn cells alone: KLayout's and
Magic's DRC, LVS against cells/ota_core.spice and cells/ota_cmfb.spice, the
extraction (capacitance only) and the row ota_phase_margin, the differential
phase margin of the extracted OTA in the phase-2 network of benches/ota_loop.sp
with a 1 pF next-stage load a side. In the CI run above it ended `SIGNOFF PASS`, with the margin between
75.2 deg (ff_hot) and 78.4 deg at the five corners. The planted fault
`mim_top_via` (the via3 of each Miller capacitor unit's top plate left out, in the shared
capacitor of `layout/devices.py`) is caught by LVS.

In signoff/patvel.toml both cells carry their layout, so every stage bench
simulates their extraction with the other blocks as schematic. The planted
fault `cmfb_reference_swap` is a slip in the table of ota_cmfb's switches (the
output loop's refresh switches drawn to vrep) with `build = "make layout"`, so
its run simulates the faulty drawing.

Magic counts the area of each MIM unit's met4 sheet as met4-to-met3 wiring on
top of the device, 25.8 fF for a 17.15 um unit of about 601 fF (`make
mim-unit` extracts one unit alone). The capm plate screens met3 from met4, so
that capacitance is counted twice, and the extracted Miller capacitors read
about 4.3 % large (note "OTA layout: Magic counts the MIM plate area twice").

## Encoder

The encoder (`rtl/encoder.sv`) merges the stage's decision with the 10-bit
code of the back end into the 12-bit output code = 512·(D + 3) + B, which
spans 0 to 4095 with no overflow. D is the number of ones in t[6:1] minus
three. For a thermometer code the DAC's charge follows the same sum (each unit
of daclogic adds t[3+k] + t[4−k] − 1 steps). No transistor run has shown what
the MDAC makes of a bubble, so the encoder's handling of one is a logic
property only. Every register is clocked on the
falling edge of phi2, when the SR latches and the DAC have agreed for the whole
amplification phase.

| Port | Direction | Width | Use |
|---|---|---|---|
| phi2 | in | 1 | clock, every register on its falling edge |
| rst_n | in | 1 | asynchronous reset, active low, released while phi1 is high |
| t | in | 6 | thermometer code t[6:1] from the sub-ADC |
| backend | in | 10 | the back end's code of the same sample |
| code | out | 12 | merged output code |

The parameter LATENCY (4 by default) is shared with the back end. Sample n's t
is captured at falling edge n, its back-end code must be valid at edge
n + LATENCY, and its output code is on `code` from just after that edge until
the next one (the table is in rtl/README.md). With an ideal stage the output
is floor(2048·Vin/0.9 V + 2048), clipped to 0…4095, whatever D the comparators
chose, as long as each threshold stays within ±112.5 mV of ideal.

`make encoder-bench` runs `rtl/bench.sh` in build/encoder. It compiles two
Icarus benches. `tests/rtl/encoder_tb.sv` drives the stage model, the ideal
10-bit back end of `model/backend.sv` and the encoder at 1 MHz, with the
input at the centre of an output code, so every code has a known answer. Its
cases are the whole range with ideal thresholds, every threshold moved by
±100 mV (together, alternating and at random), each threshold alone at
±110 mV, and each comparator in turn deciding 20 ns after phi2 rises while its
decision toggles every sample. The late case is forced by the bench: with the
latch figures fitted at the five corners a decision lands at most about 7 ns
after phi1a falls, inside the 12 to 15 ns gap before phi2 rises. A second encoder gets all 64 values of t,
bubbles included, straight from the bench. The bench stops with an error if
an offset case never moved a decision or a late case never flipped after
phi2 rose. `tests/rtl/encoder_reset_tb.sv` holds rst_n low for one falling
edge with t and backend unknown, then releases it and counts the unknown bits
of `code` at every phi2 edge.

`make flow` runs `flow/run.sh` in build/flow. It takes the encoder through the
stock OpenROAD flow in $FLOW_HOME on sky130hd (`flow/encoder/config.mk`), on
an 80 × 80 um die, with the ss_100C_1v60 and ff_n40C_1v95 libraries as the
slow and fast corners and a 5 % derate. `make lvs` is left out because it
fails as installed. `measure/flow.py` reads the routing DRC report, the last
antenna check, the final timing report and the flow's metrics, fails if they
disagree or if any port delay of the final constraints is not referred to a
register's clock pin, and prints the figures below. The final reports show
phi2 falling at 500 ns, not 988 ns (see the note "Encoder flow: the clock
loses its waveform at global routing").

Every port budget in `flow/encoder/constraint.sdc` counts from the falling
edge of phi2 as it reaches the registers, that is from the mean clock arrival
that `at_mean_arrival` of signoff's sdc.tcl gives. Before the clock tree
exists this is the ideal edge, so the flow skips its own repair after the tree
(SKIP_CTS_REPAIR_TIMING = 1). `flow/encoder/post_cts.tcl` runs instead: it
sets clock_tree_built, reads the constraints again through ENCODER_SDC
(because the stock flow has unset SDC_FILE by then), repairs setup and hold
with a hold margin of 0.1 ns and legalises the placement. From then on each
port delay is referred to the clock pin of the register nearest the mean
arrival (code[1] in the present layout).

| Port | Min | Max | Assumption |
|---|---|---|---|
| t[6:1] | 490 ns | 560 ns | the comparators decide as phi1 falls, and a late one settles about 40 ns after phi2 rises |
| backend | 1 ns | 100 ns | the back end launches its code on the same falling edge |
| rst_n | 12 ns | 500 ns | released while phi1 is high |
| code | −0.8 ns | 10 ns | the back end's capture register, below |

We assume that the back end takes `code` into a sky130_fd_sc_hd__dfrtn_1 on
the next falling edge of phi2. Its Liberty at ss_100C_1v60 gives a setup time
of at most 0.6 ns and a hold time of at most 0.3 ns for clock and data slews
up to 0.5 ns, and its clock pin may arrive up to 0.5 ns before or after our
mean arrival. The hold budget is therefore −(0.3 + 0.5) = −0.8 ns, with no
wire delay counted in our favour. Setup and skew take 1.1 ns of the 10 ns
maximum, which leaves 8.9 ns for the back end's wiring and buffers. A back end
that does not meet these assumptions must be timed against them again.

| Figure | Row | Value |
|---|---|---|
| failures | encoder_bench | 0 of 2868 stage samples and 256 direct codes |
| unknown_outputs | encoder_reset | 0 bits over 36 phi2 edges |
| violations | flow_violations | 0 (0 DRC markers, 0 antenna nets) |
| setup_slack_ns | flow_setup_slack | 434.936 ns |
| hold_slack_ns | flow_hold_slack | 0.310 ns |

The encoder bench figures come from `make encoder-bench` (1 s) in a fresh
clone of commit edc1269, and the CI run of commit d1f7f82 gave the same. The
flow figures come from `signoff sim signoff/patvel.toml flow --corner tt
--samples 0` on commit fad8af3 (the flow in 218 s on one core), outside CI,
where flow_violations, flow_setup_slack and flow_hold_slack were met. The
worst hold path now runs between two registers of the delay line (level[8] to
level[5] at the fast corner), which a delay cell holds at the 0.1 ns margin
and a little more. The code outputs keep 0.36 ns of hold slack at the fast
corner and 3.10 ns at the slow one, read by an STA session of our own on the
routed result (6_final.odb with its SPEF and SDC, one corner at a time).

Before this change, the output delay of code was 0 ns against the ideal
edge, and the flow repaired with port budgets still counted from that edge. A
run of that flow on commit 71c35bd gave 435.438 ns of setup slack and
0.305 ns of hold slack, the worst on code[11], and that figure came from the
constraints, not from the layout. With the budgets above, 24 endpoints were
below the 0.1 ns hold margin once the tree was built, code[11] the worst at
−0.66 ns. repair_timing added 48 delay cells
(sky130_fd_sc_hd__dlygate4sd3_1), which take the cells from 1244 to 1604 um²,
47 % of the core (note "Encoder flow: hold at the code outputs after the
tree").

The planted fault `capture_rising_edge` registers t as phi2 rises and keeps
the alignment with the back end. It gave 239 failures, all in the
late-comparator cases, where every toggled decision was taken from the
previous sample and the code was 512 off.

## Sign-off and documents

Every row of the specification is judged by `signoff`, and only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list (`signoff/pending`), which CI prints.
`bash .ci/run` does the whole CI job: it installs the Python packages, runs
`make all` and `make test`, and signs off every configuration in `signoff/`,
as `make signoff` does.

The targets below write into doc/ and stop unless RUN names the run that
their figures come from, so that a local run never replaces a plot or table
captioned with a CI run by mistake. The datasheet's plots (residue transfer
and error, loop gain, noise, model spectrum) and its two tables are drawn
from the folder of a sign-off run (RUN_FOLDER, build/signoff/patvel by
default), with one column or curve a corner of signoff/patvel.toml.

    make datasheet-plots RUN="CI run of commit 1234567"
    make runtimes RUN="CI run of commit 1234567"
    make linearity RUN="CI run of commit 1234567"
    make layout-picture RUN="commit 1234567"
    make crossed RUN="commit 1234567"
    make crossed-residue RUN="commit 1234567"

`make linearity` takes the model's parameters from the tt run in RUN_FOLDER
(MODEL_PARAMETERS), and the crossed targets simulate the crossed corners
themselves, two runs at a time (JOBS).

## Model

`model/patvel.sv` is a real-number SystemVerilog model of the stage. As phi1
falls it samples the input, with a seeded Gaussian noise term, and each
comparator decides after a delay that grows as its overdrive shrinks
(latch_delay + latch_tau · ln(1.8 V / overdrive)), so an input on a threshold
decides late, as in the circuit. With the fitted figures even a 1e-18 V
overdrive decides within about 7 ns (ss_hot: 0.86 ns + 0.138 ns · ln(1.8e18)),
inside the gap before phi2 rises. The DAC code is the count of ones in the
latches less three, as `daclogic` and the MDAC make it of a thermometer code.
While phi2 is high the residue slews, then
settles with one time constant toward

    offset + gain·Vin − dac_gain·D·Vref + cubic·x³ + memory·previous,    x = 4·Vin − D·Vref

where previous is the residue of the last cycle. It holds after phi2 falls.
The model starts each amplification from zero, and so does the stage: its
outputs are shorted whenever phi2 is low, and its first-stage nodes are shorted
in phase 1, so the Miller capacitors no longer carry the last residue into the
next amplification (note "Residue memory: the Miller capacitors carry the last
residue through phase 1"). The memory term stays in the model, and the step
run now fits it near zero.

The model bench (`python3 -m measure.model`, the `model` bench of
signoff/patvel.toml) sets every figure from block runs at the corner it runs
at, with the OTA core and CMFB extracted:

| Parameters | Block run |
|---|---|
| threshold1 … threshold6, latch_delay_ns1 … 6, latch_tau_ns | the sub-ADC threshold search of measure.thresholds, and each comparator's delay at 1 and 10 mV overdrive |
| offset, gain, dac_gain, cubic, memory | benches/model_step.sp: the stage with its decisions forced by the bench, trimmed as the residue bench is, then 15 held inputs and codes that give ideal residues of 0, ±0.45 and ±0.9 V, fitted by least squares. Two of them leave a full residue against the sign of their input (450 mV at code +3, −450 mV at −3), each followed by 0 V, so that the memory of the last residue and of the last input part |
| slew_v_per_ns, tau_ns | the same run: the steepest slope over 5 ns, from 10 ns into the phase when the switches have settled, and the last decade of settling (10 to 1 mV, before the next stage's kick at the read) of the two full-scale steps at code 0 |
| noise_uv | benches/noise.sp, `.noise` in phase 2 plus the kT/C of the units and the top-plate parasitic, at the corner's temperature (an estimate) |

It then runs benches/residue.sp, the stage on the residue bench's held inputs,
and the model in Icarus on the same inputs with the noise term off, because
ngspice's devices are silent in transient. It prints the table of both
residues for every held input and agreement_pct, the largest difference in
% of 1.8 V, with agreement_without_memory_pct beside it (the same model with
memory = 0). It prints the worst step fit with the memory term taken from the
last residue, as the trace named it, and from the last input, and for every
step of the step run the stage's and the model's residue 30 and 60 ns after
phi2a rises and at the read, since the agreement itself is read after full
settling and never tests slew_v_per_ns or tau_ns. At tt the model runs
ahead of the stage early in the phase (470 against 339 mV at 30 ns on a
full-scale step) and meets it at the read, so its timing figures stand for
the settling after the first 60 ns only (note "Model: the early part of the
amplification runs ahead of the stage"). Last, the model with its noise term drives an ideal 10-bit back
end with a −1 dBFS tone of 65 cycles in 65,536 samples (991.8 Hz, coherent)
for sndr_db. `make linearity` runs the model for INL and DNL on 2^20 samples,
with the parameters of a model run (MODEL_PARAMETERS, the tt run of the last
`signoff run` by default). The noise term stays on there at that run's
noise_uv, and the note that it prints and writes under the plot says so.

## Spectrum and linearity

The stage model drives an ideal 10-bit back end and writes its 12-bit output
codes one to a line. Two modules judge such a record. Both fail with a message
and a non-zero exit on a missing, empty, garbled or short record. Both take
`--skip N` to drop the codes written before the pipeline fills, and
`--plot FILE.png` for an 800 × 500 picture drawn with matplotlib.

    python3 -m measure.spectrum codes.txt --fs 1e6
    python3 -m measure.linearity codes.txt --bits 12

| Module | Prints | Input |
|---|---|---|
| measure.spectrum | sndr_db, sfdr_db, thd_db (dBc, negative), snr_db, enob, signal_dbfs, tone_hz, hd2_dbc … hd10_dbc, spur_harmonic (0 for a spur that is no harmonic), and a line `record: coherent, 65536 samples, tone in bin 65` | at least 256 samples of a sine, codes (`--full-scale 4096`, the default) or volts |
| measure.linearity | dnl_max_lsb, dnl_min_lsb, inl_max_lsb, inl_min_lsb with the code of each, missing_codes, samples, hits_per_code | a sine (`--input sine`) or ramp that overdrives both end codes, at least 16 hits a code on average |

The spectrum is read coherently when the record holds a whole number of
cycles. The tone is then one bin and no window is applied. We judge this from
the record itself: if the bins beside the tone hold more than the noise floor,
the record is taken as windowed with a 7-term Blackman-Harris window, and the
tone and each harmonic are bands of 15 bins. The harmonics up to the tenth are
folded into the first Nyquist zone before they are looked up. Note that a
1 kHz tone is not coherent at 1 MS/s in 65,536 samples (65.536 cycles). A
record for SNDR should hold 65 cycles (991.8212890625 Hz). That count is odd
and so prime to the record length, and every sample then falls on a phase of
its own. Exactly 1 kHz is read
through the window, and in the tests it agrees with the 65-cycle record within
0.2 dB. The 4-term window (`--window blackmanharris4`) leaves about −87 dBc of
the tone outside its band and reads an ideal 12-bit converter up to 0.2 dB
low. Where no spur stands above the noise, a windowed SFDR reads the noise of
15 bins and comes out several dB below a coherent one.

INL and DNL come from the code density. The transition levels follow from the
cumulative hits through the inverse of the sine's distribution, so the
record's own amplitude and offset drop out, and the two end codes, which hold
the over-range, are left out. The INL of a code is the error of its upper
transition against the line through the first and last transitions, that is
the running sum of the DNL. The DNL of one code scatters by about one over the
square root of its hits. A sine of a whole number of cycles prime to the
record length holds every count within two of its expectation, so 2^20 samples
(about 160 hits at mid-scale) read an ideal 12-bit converter within ±0.01 LSB,
while 65,536 samples read it only to about ±0.2 LSB.

The malformed records in tests/cases are written by
tests/cases/make_record_cases.py.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota (wrapper of ota_core and ota_cmfb), trim, bias, tgate, mdac, comparator, ladder, subadc, daclogic, clocks, decap (the stage's supply decoupling), and the top, patvel |
| benches/ | ngspice decks: residue, residue_drift and residue_supply (with the trim search they share), model_step (the model's amplification step), loop, gain_swing, common_mode, common_mode_swing, offset, noise, supply, tgate, clocks, trim_dac, ota_loop, channel_settling (two channels in turn through a multiplexer, the hub's buffer and a charge bucket), input_capacitance, the fixture around the top (stage_fixture, with stage_sources) and its variant behind the supply package, the hub's reference buffer at every reference and ladder pin (references.spice, in every bench), the next stage (next_stage.spice), residue_inputs.py, which writes the held inputs and the next stage's selects of each deck, and the shared fixtures of the common-mode benches and of the OTA's operating-point benches |
| layout/ | the scripts of ota_core and ota_cmfb with their device primitives, the OTA floorplan and its wire loads, the picture script, and one MIM unit for extraction (layout/mim_unit) |
| measure/ | residue extraction (with the judged temperature of a trimmed deck), the model under a planted fault, each sample against its channel, trim search log, threshold search, the model bench, the encoder flow's figures, crossed-corner table, datasheet plots and tables, raw-file reader, gm/ID and delay tables, spectrum and INL/DNL of output records with their plots |
| crossed/ | the configuration of the crossed corners, run by `make crossed` outside CI |
| rtl/ | the encoder, its README with the cycle alignment, and the script of its benches |
| model/ | the real-number stage model with its bench, and the ideal back end of the encoder bench |
| flow/ | the encoder's OpenROAD configuration, constraints, repair after the clock tree and run script |
| tests/ | pytest tests of the measurement code and the floorplan's wire loads, with their inputs in tests/cases/, the encoder benches in tests/rtl/ and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations (patvel.toml for the stage, ota.toml for the drawn OTA) and the pending list |
| doc/ | the datasheet with its plots (doc/plots), design review, run times, the layout picture and notes on design failures |
