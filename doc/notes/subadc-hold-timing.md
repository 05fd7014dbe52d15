# Sub-ADC: hold timing against the strobe, and the hold reset

The sub-ADC holds inp and inn on 4.5 pF a side behind a transmission gate
(wn=8, wp=16), and its six comparators strobe on the rising edge of ck1a_b. The
hold must be fully open before the strobe starts, or the comparators integrate
an input that is still moving, and their gate kick goes partly back through the
switch into the driver.

## Cause

The hold's nfets were on ck1a and its pfets on ck1a_b, the strobe itself. A
pfet with its source at 1.35 V (the top of the input range) stays on until its
gate passes about 0.95 V, so for inputs near vdd the hold still conducted while
the comparators were already integrating. The nfets were late as well. ck1a
is one stage ahead of ck1a_b, but lightly loaded kit inverters switch a few
tens of ps apart, and the last 0.1 V of the ck1a edge into four 8 um gates
takes longer than that.

The clocks testbench now prints hold_lead_ns, the time from the later of the
two hold gates reaching its rail (ck1a at 0.1 V, the pfet gate at vdd − 0.1 V)
to ck1a_b crossing 10 % of vdd. At those gate levels both devices are off for
any input from 0.45 to 1.35 V, so the own row hold_before_strobe asks for at
least 0 ns. With the hold pfets on ck1a_b the figure was negative at every
corner (clocks bench, commit e1209c8 with the new measurement):

| Corner | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| hold_lead_ns | −0.65 | −0.84 | −0.79 | −0.61 | −0.62 |

## Fix

The hold pfets get their own clock, ck1a_hold_b. A new clocks port carries it
to the sub-ADC. The strobe gets two more inv_1 stages, and the first of them
drives a small MIM capacitor with its weak rising output. The first cut took
ck1a_hold_b straight off phi1a, which broke the sampling (below), so it is now
a clkinv_2 off ck1a and the capacitor is 8 um square (about 130 fF).
The last stage is still clkinv_2, so the strobe edge that the comparators see
is as steep as before. The two extra inverters alone moved the strobe by only
60 ps at tt, which is why the capacitor is there.

| Port | Direction | Drives |
|---|---|---|
| ck1a | out | top-plate nfets, hold nfets |
| ck1a_hold_b | out | hold pfets |
| ck1a_b | out | comparator strobes |

The strobe now starts about 1 to 2 ns later than before, which is small
against the 15 ns between the fall of phi1a and the rise of phi2.

## Hold reset in phase 2

The hold is idle in phase 2, so a transmission gate a side (wn=1, wp=2) now
returns held_p and held_n to the ladder's midpoint (0.9 V, brought out of the
ladder as the port middle) while ck2 is high. Each sample then draws
(V − 0.9 V)·4.5 pF from the input, whatever the last sample was. The gate is
about 8 kohm at ss_cold, a time constant of 36 ns with 4.5 pF, so the 490 ns
phase holds about 13 of them. The reset opens with phase 2, 10 ns before
phase 1 closes the hold again.

The two sides draw opposite charge, so the midpoint ends where it started. At
the start of phase 2 it does dip, because the gate at the high side conducts
less than the one at the low side, and the neighbouring taps follow on top of
the strobe's own kick. Everything has recovered long before the next strobe.
We checked this with a transient of the sub-ADC, clocks and sampling network
at 1 MHz, with full-scale inputs of both signs and then a 120 mV input
(commit 921e11c, not a testbench). Levels are in volts, and the idle ladder
puts the midpoint at 0.9000 and tap_p1 at 0.9562.

| Corner | Held nodes, end of phase 2 | Midpoint, lowest | tap_p1, lowest | tap_p1, end of phase 2 |
|---|---|---|---|---|
| tt | 0.8998 | 0.808 | 0.902 | 0.9561 |
| ss_cold | 0.8998 | 0.818 | 0.899 | 0.9561 |

The comparator outputs stayed at their rails through every phase 2. This
matters because the DAC selects are gates of ck2 and the code, so a decision
disturbed by the reset would move the DAC during amplification. The threshold
search now runs a phase 2 between its strobe and the reading of the decisions,
so it checks this at each of its steps.

## Figures after the first cut

Commit 921e11c, `--samples 0`:

| Bench | Figure | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| clocks | hold_lead_ns | 0.315 | 0.681 | 0.523 | 0.174 | 0.318 |
| clocks | gap_ns | 10.49 | 10.38 | 10.39 | 10.53 | 10.51 |
| clocks | advance_ns | 2.81 | 2.82 | 2.79 | 2.79 | 2.79 |
| clocks | edge_ns | 0.524 | 0.742 | 0.661 | 0.555 | 0.618 |
| thresholds | error_mv | 3.33 | | | | 5.58 |
| thresholds | driver_shift_mv | 0.49 | | | | |

The complement skew of ck1a is now taken against ck1a_hold_b, since no switch
pairs ck1a with the strobe any more. Before the fix the thresholds read
3.08 mV at tt and 5.1 mV at fs_hot, with a driver shift of 0.12 mV.

## The first cut sampled the hold's charge

With ck1a_hold_b straight off phi1a, the hold pfets turned off one stage ahead
of the top-plate nfets on ck1a, while the sampling capacitors still followed
the input. Their channel charge, which grows with the input's distance from
vdd, went through the 100 ohm driver onto the bottom plates and was sampled.
The residue at fs_hot went from 0.0253 to 0.0909 % FS (residue bench, commit
51fdd07, extracted OTA core), with an error close to 2e-6 times Vin·|Vin| in
mV: 1.64 mV at +0.9 V and −1.31 mV at −0.9 V. The hold reset played no part
(0.0907 % FS with it taken out). The model bench at fs_hot then read an
agreement of 0.045 % FS, because its step run does not drive the sub-ADC's
hold in the same way.

ck1a_hold_b is now an inverter off ck1a, so the pfets turn off one stage after
the top plates open, as before the first cut, and a larger capacitor keeps the
strobe behind them. The clocks testbench prints top_plate_lead_ns, the time
from ck1a falling through vdd/2 to ck1a_hold_b rising through vdd/2, and the
own row hold_after_top_plates asks for at least 0 ns.

| Corner | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| top_plate_lead_ns | 0.172 | 0.219 | 0.232 | 0.175 | 0.215 |
| hold_lead_ns | 0.724 | 1.48 | 1.071 | 0.464 | 0.805 |

Residue at fs_hot after the fix: 0.0251 % FS. Thresholds at tt: 2.96 mV, with
a driver shift of 0.43 mV (clocks, residue and thresholds benches on the
working tree after commit e3b53b3, extracted OTA core).
