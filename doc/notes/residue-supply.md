# Residue: the stage behind its supply package

In the hub the stage sits behind a bond wire or a shared on-chip rail, about
1 nH and 0.3 ohm in vdd and the same in vss, while every other bench feeds it
from an ideal supply. benches/residue_supply.sp puts that package between the
bench's supply and the stage's pins (benches/supply_fixture.spice). Only the
stage sits behind it. The references, clocks, input, bias, trim pins and next
stage stay on the bench's ground and supply, so the stage's vss is a node of
its own and every bounce shows against its inputs. The deck runs the trim
search with the package in place, then 0 V, ±0.9 V and 20 mV either side of
both outer thresholds (±542.5 and ±582.5 mV), and prints the peak-to-peak of
vdd against the stage's own vss (supply_ripple_mv) and of that vss against the
bench's ground (ground_bounce_mv) over the seven held conversions.

## Decoupling

We sized the decoupling from the charge the stage draws on its clock edges.
An ngspice run at tt of the residue_drift netlist, with 0 V ammeters in the
stage's vdd and vss, the supply bench's sine at the input and a 0.2 ns step
limit (outside signoff, 6 us), gave these charges above the steady current
(about 0.29 mA, mostly the OTA):

| Edge | Charge from vdd | What switches |
|---|---|---|
| phi1 rises | 0.9 to 1.4 pC, 3.1 mA peak | sampling switch drivers, comparator reset |
| phi1a and phi1 fall | 0.8 pC | comparator strobe and regeneration, hold and top plates open |
| phi2 rises | 0.5 to 0.7 pC | flip, short and CMFB switches, DAC selects |
| phi2a and phi2 fall | 0.2 pC | ck2a buffers, short |

100 pF keeps the largest edge to about 14 mV. The cell decap holds it as 128
NMOS gates of 10 × 10 um in inversion (7.9 fF/um², four times the density of
MIM), in series with 28 res_high_po units of 5.73 × 1 um in parallel. The
series resistor is close to √(L/C) of the 2 nH loop (1 nH in vdd and 1 nH in
vss), so the package and the decoupling resonate near 355 MHz with a Q under
1. From kit operating points of the two devices at each corner:

| Corner | C | R | √(L/C) | Q with the package's 0.6 ohm |
|---|---|---|---|---|
| tt | 100.8 pF | 4.62 ohm | 4.45 ohm | 0.85 |
| ss_cold | 100.9 pF | 5.16 ohm | 4.45 ohm | 0.77 |
| ss_hot | 100.1 pF | 5.32 ohm | 4.47 ohm | 0.76 |
| ff_hot | 100.7 pF | 4.07 ohm | 4.46 ohm | 0.95 |
| fs_hot | 100.1 pF | 5.33 ohm | 4.47 ohm | 0.75 |

The device area is 12,960 um² (12,800 um² of gate and 160 um² of resistor
body), without spacing, contacts or heads.

## First run: the decoupling was a junction

The first netlist of the cell wired the NMOS with its drain on the damping
node and its gate on vss, so only the drain junctions stood behind the
resistor. `signoff sim` at tt of that netlist, before commit 39b6f19, read
supply_ripple_mv = 100.86 and 0.01817 %FS, and took 12.9 minutes. An
ngspice run of the same netlist without the trim search showed the rails
ringing at about 2.2 GHz, with the stage's own few pF between vdd and vss
against the 2 nH loop, for four or five cycles after each phi1 rise. With
the terminals in order (gate on the damping node, drain, source and body on
vss) the same run dips by 10 mV on the phi1 rise, overshoots by 4 mV and
settles within 5 ns.

## Five corners

`signoff sim` of commit 39b6f19 at the five corners, two at a time, on the
schematic with the extracted OTA core and CMFB:

| Corner | error_pct (%FS) | Worst input | supply_ripple_mv | ground_bounce_mv | Trim code | Run time |
|---|---|---|---|---|---|---|
| tt | 0.02198 | +900 mV | 15.13 | 32.97 | 255 | 10.5 min |
| ss_cold | 0.01609 | +542.5 mV | 12.76 | 26.72 | 255 | 9.7 min |
| ss_hot | 0.01068 | +900 mV | 13.28 | 17.69 | 255 | 9.6 min |
| ff_hot | 0.02207 | −900 mV | 17.37 | 40.94 | 256 | 10.5 min |
| fs_hot | 0.00770 | −900 mV | 15.39 | 20.67 | 255 | 9.1 min |

Every corner meets the 0.1 %FS of the row with a wide margin, so no attempt
at the circuit was needed. ff_hot binds. It has the highest supply and the
fastest edges, so it draws the most charge the fastest and shows the largest
ripple and bounce, and its resistors sit at the low corner, which gives the
least damping. The row residue_supply therefore runs at tt and ff_hot. The
figures sit close to those of the ideal supply (0.02237 %FS at tt and
0.02186 %FS at ff_hot in the residue bench of the CI run of commit 573989d,
0.02284 %FS at tt in residue_drift), because the ripple has settled long
before the read at the phi2a fall.

The ground bounce is common mode. Both rails move together against the
bench's ground at several GHz for under 1 ns after the bench's clock edges,
most (33 mV at tt) as phi1 falls with −0.9 V held. The current that enters
the stage from the bench's sources (clock pins, input) returns through both
bond wires in parallel, against little capacitance to the bench's ground.
The decoupling sits between vdd and vss and can't damp it, and the residue
figures show no sign of it.

## Run time

The deck simulates 29 us (16 us of trim search and 13 us of held inputs) in
9.1 to 10.5 minutes a corner on one core. At tt the package costs about a
third more Newton iterations than an ideal supply (32,388 against 25,681 in
9 us of the deck without the trim search, 229 s against 172 s). Doubling
the decoupling to 200 pF lowered the ripple to 10 mV and saved nothing
(235 s), and a 20 ohm path from the stage's vss to the bench's ground, which
damps the common-mode bounce, saved 8 % (211 s), so the package stays as it
is. In CI the row costs two runs, about 20 CPU minutes.

The other benches keep their ideal supply, and the decoupling across it
changes nothing in their circuit. residue_drift at tt read 0.02284 %FS on
trim code 255 both with the decoupling (`signoff sim` of commit ca5c96c) and
without it (commit 6edb3c5), on the same 5,777 time points, and the supply
bench read 0.3086 mA at tt on both.
