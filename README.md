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

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | the only supply |
| inp, inn | in | 0.9 V ± 0.45 V each | differential input, 1.8 V peak-to-peak |
| refp, refc, refn | in | 1.35, 0.9, 0.45 V | DAC references, switched charge only |
| ladder_top, ladder_bottom | in | 1.35, 0.45 V | threshold ladder, vcmi divider and trim DAC, about 54 uA |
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
outp − outn by about 0.11 mV (0.024 mV at the OTA input), over ±6.25 mV at the
OTA input in all, and code 256 is near zero trim. The trim voltage is a fraction
of the ladder span, so ladder_top and ladder_bottom also feed the trim DAC.

## Results

Figures from the schematic (no layout is extracted yet), made by `signoff run
signoff/patvel.toml` inside `.ci/run` in a fresh clone (CI run of 2026-12-19,
930 s on 8 cores), which ended `SIGNOFF OPEN`. Corners: tt (1.8 V, 27 C),
ss_cold (1.71 V, −20 C), ss_hot (1.71 V, 85 C), ff_hot (1.89 V, 85 C), with
resistors and capacitors at their high (ss) or low (ff) corner. The mismatch
rows are ten fixed-seed samples at tt. The noise is an estimate from `.noise`
in the amplification phase plus the sampling kT/C, because ngspice has no
periodic noise analysis.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| residue_typical | ≤ 0.05 %FS | 0.0151 %FS | tt | | met, schematic |
| residue | ≤ 0.1 %FS | 0.0175 %FS | ff_hot | 0.0058 to 0.0175 | met, schematic |
| residue_mismatch | ≤ 0.1 %FS | 0.454 %FS | tt sample 5 | 0.043 to 0.454 | missed, pending (no trim yet) |
| residue_stretch | ≤ 0.05 %FS | 0.0175 %FS | ff_hot | | met (stretch), schematic |
| phase_margin_differential | ≥ 60° | 78.8° | ff_hot | 78.8 to 81.7 | met, schematic |
| phase_margin_common_mode | ≥ 50° | 91.2° | ss_cold | 91.2 to 91.8 | met, schematic |
| output_common_mode | ≤ 30 mV | 6.3 mV | ff_hot | 1.9 to 6.3 | met, schematic |
| thresholds | ≤ 60 mV | 8.8 mV | ff_hot | 6.5 to 8.8 | met, schematic |
| thresholds_mismatch | ≤ 60 mV | 29.9 mV | tt sample 7 | 8.9 to 29.9 | met, schematic |
| noise (85 C) | ≤ 110 uV | 106.6 uV | ff_hot | 97.3 to 106.6 | met, schematic estimate |
| supply_current | ≤ 0.8 mA | 0.294 mA | tt | | met, schematic |
| model_agreement, model_sndr | ≤ 0.02 %FS, ≥ 70 dB | | | | not built, pending |
| encoder_bench, encoder_reset, flow_* | | | | | not built, pending |

The project adds four rows of its own, all met on the schematic in the same
run: the smallest transmission gate's on-resistance at 0.9 V (1702 ohm at
ss_cold against 2000), the non-overlap of the buffered phases (10.35 ns at
least), the lead of the buffered phi1a over phi1 (2.8 ns at least, against
1 ns) and the DAC selects over every code (no error). The planted fault
`cmfb_reference_swap` (the output CMFB refreshed from the wrong reference) fails
output_common_mode, as it must. The ladder and vcmi divider draw 45 uA from
their own pins, beside the supply current. Run times of every bench are in
doc/runtimes.rst.

## OTA layout

The OTA's two leaf cells, ota_core and ota_cmfb, are drawn by `layout/ota.py`,
a gdstk script that writes build/gds/ota_core.gds and build/gds/ota_cmfb.gds
(`make layout`, which `make all` also runs). Every device size is in the tables
at the top of the script, one line a device, with the schematic's total width
and length and the number of fingers or units drawn. The GDS is never
committed.

![ota_core (left) and ota_cmfb (right)](doc/ota_layout.png)

Each row of devices is drawn as a band: the diffusion in its own guard ring,
its sources and drains taken up to met2 tracks above the ring and its gates
down to met2 tracks below it. Every net has a vertical met3 trunk at the left
edge (cm1 of ota_cmfb at the right edge), where the tracks end on a via, and
every port is labelled on its trunk.
The resistors, the Miller capacitors and the tail sit in a second column of
ota_core and reach the same trunks on met4 tracks. The picture is made by
`make layout-picture`.

| Devices | Drawn as |
|---|---|
| input pair | two rows in a 2 × 2 common centroid (AB over BA), four fingers of 17.5 um each, a dummy tied to the tail at each row end, in one n-well on tail_mid |
| first-stage loads, NMOS cascodes | single fingers taken in turn (ABABAB) in one vss ring |
| second stages, NMOS and PMOS | two-finger units in the order ABBAABBA, sharing the source |
| tail, tail cascode, PMOS cascodes | the schematic's fingers (six of 60 um, six of 25 um, three of 40 um), each PMOS cascode in a well on its own source |
| degeneration and nulling resistors | straight res_high_po bars, 2.85 × 52 um and 1.41 × 4 um, in one vss ring |
| Miller capacitors | four cap_mim_m3_1 units of 17.15 um a side, in two rows ABBA over BAAB |
| CMFB networks | 16 transmission gates as one NMOS row and one PMOS row, 8 MIM units |

Two rules keep the extraction close to the schematic. Mirrored devices keep
the finger width of their replica in the bias cell, and no wire of outp, outn
or cmo passes next to or across cm1, the gate of the first-stage loads (see
the note "OTA layout: output CM loop inverted by 0.8 fF into cm1").

`signoff run signoff/ota.toml` checks the drawn cells alone: KLayout's and
Magic's DRC, LVS against cells/ota_core.spice and cells/ota_cmfb.spice, the
extraction (capacitance only) and the row ota_phase_margin, the differential
phase margin of the extracted OTA in the phase-2 network of benches/ota_loop.sp
with a 1 pF next-stage load a side. Its last run ended `SIGNOFF PASS`, with the
margin between 84.4 deg (ff_hot) and 87.5 deg (ss_cold). The planted fault
`mim_top_via` (the via3 of every MIM top plate left out) is caught by LVS.

In signoff/patvel.toml both cells carry their layout, so every stage bench
simulates their extraction with the other blocks as schematic. One-corner runs
at tt (`signoff sim ... --corner tt`, residue with `--samples 0`) gave:

| Bench | Figure | Extracted | Schematic |
|---|---|---|---|
| residue | error_pct | 0.0161 | 0.0141 |
| loop | pm_diff_deg | 85.6 | 86.2 |
| loop | pm_cmfb_deg | 92.05 | 92.04 |
| common_mode | error_mv | 4.0 | 3.9 |
| noise (85 C) | input_uv | 90.8 | 92.1 |
| supply | current_ma | 0.313 | not run |

The loop bench also gave 87.4 and 84.3 deg (differential) and 91.7 and
92.1 deg (common mode) on the extracted cells at ss_cold and ff_hot. The
planted fault `cmfb_reference_swap` is now a slip in the layout script (the
output CMFB refresh switches drawn to vrep) with `build = "make layout"`. In
the fault run of `signoff run signoff/patvel.toml --only faults` it gave an
output common mode error of 207 to 289 mV at the four corners.

## Use

The tools are ngspice 45, Python 3 with numpy, pytest and gdstk, Magic,
netgen and KLayout for the layout, and `signoff`, the
project's sign-off command (installed on the design machines under
/opt/signoff). The project needs `signoff`: every row of the specification is
judged by it, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed is on the pending list
(`signoff/pending`), which CI prints.

Run the whole stage at the typical corner and print its residue error:

    make residue-tt

Run the tests, which is also what CI runs after building the tables:

    make test && signoff run signoff/patvel.toml

`bash .ci/run` does the whole CI job: it installs pytest, numpy and gdstk,
builds the gm/ID and delay tables and the OTA layout (`make all`), runs the
tests and signs off every configuration in `signoff/`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota (wrapper of ota_core and ota_cmfb), trim, bias, tgate, mdac, comparator, ladder, subadc, daclogic, clocks, and the top, patvel |
| benches/ | ngspice decks: residue, residue_drift (with the trim search they share), loop, common_mode, noise, supply, tgate, clocks, trim_dac, ota_loop, and the fixture around the top |
| layout/ | the OTA layout script and the script of its picture |
| measure/ | residue extraction, trim search log, threshold search, crossed-corner table, raw-file reader, gm/ID and delay tables |
| crossed/ | the configuration of the crossed corners, run by `make crossed` outside CI |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the locked limits, the configurations (patvel.toml for the stage, ota.toml for the drawn OTA) and the pending list |
| doc/ | design review, run times, the layout picture and notes on design failures |
