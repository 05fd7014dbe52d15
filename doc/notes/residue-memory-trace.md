# Residue memory: the Miller capacitors carry the last residue through phase 1

At the end of phase 2 each Miller capacitor (2.4 pF from zp to outp, and from zn
to outn) holds the output swing. When the output short closes, the outputs meet,
but nothing drives the first-stage outputs apart or together during phase 1. The
input pair sees two equal top plates, and the cascoded first stage has megohms
of output resistance. The Miller charge therefore moves onto o1p − o1n, which
takes about half of the last residue with the opposite sign (−437 mV after
+0.9 V when phi1a falls) and loses only 30 % of it over phase 1. The second
stages then pull against the short, so the outputs keep about 0.11 of the last
residue, and after a full-scale residue their common mode sits near 0.46 V.

With o1 some 220 mV above its common mode on one side, that side's PMOS cascode
(xp_cp or xp_cn) leaves saturation and its source follows. When phi1a opens the
top plates, dp − dn is −0.054 times the last residue (−45 mV after +0.9 V), and
the sampled charge includes the input pair's gate-to-drain charge against that
offset. At the read, dp − dn is back under 0.4 mV, so the charge shows up in the
residue as 3.6e-4 of the last residue. That is what about 3.3 fF from each OTA
input to dp or dn gives against the 0.5 pF flip unit. Two thirds of it is
extracted wiring in the drawn ota_core (Cw45, Cw60 and Cw61 in the present
extraction, 2 to 3 fF each), and the rest is the pair's own overlap capacitance.

## How it was traced

Every run below was made on the OTA as it stood before the fs_hot repair (input pair
70/0.7, PMOS cascodes L = 1, commit e1209c8 with only the short changed). The
repair widened the pair and lengthened the cascodes, so the figures move, and the
mechanism was not traced again on the present core.

Scratch decks were built from the model step bench (the stage with forced
decisions) at tt, with the trim fixed at code 265 and no trim search. In 15
cycles the present input is 0 V at code 0 and the one before it leaves a ±0.9 V
residue, reached once through the code (450 mV at D = +1 and +3) and once
through the input (±225 mV at D = 0). Each column below changes one thing.
Residues are in mV at the present 0 V input.

| Previous input, code, residue | Short on phi1 | Short while phi2 is low | o1p–o1n reset in phase 1 | dp–dn tied until phi1 falls | No input–drain wiring |
|---|---|---|---|---|---|
| 450 mV, +1, +0.9 V | +0.235 | +0.239 | −0.008 | −0.034 | +0.009 |
| 450 mV, +3, −0.9 V | −0.406 | −0.406 | −0.006 | −0.027 | −0.203 |
| 450 mV, +2, 0 V | +0.001 | +0.001 | −0.001 | +0.001 | +0.013 |
| −225 mV, 0, −0.9 V | −0.386 | −0.394 | −0.005 | −0.024 | −0.190 |
| 225 mV, 0, +0.9 V | +0.254 | +0.262 | −0.003 | −0.028 | +0.013 |
| two cycles after +0.9 V | +0.021 | +0.022 | 0.000 | +0.003 | +0.014 |
| memory | 3.6e-4 | 3.6e-4 | under 1e-5 | under 1e-5 | 1.2e-4 |

The memory follows the previous residue, not the previous input or code. The
reset column has the gap short as well. The dp–dn tie is an ideal switch that
opens after phi1a, used only to locate the path. The no-wiring column drops the
four extracted capacitors between inp, inn and dp, dn, which also moves the
offset at the fixed trim code by about 15 uV.

Every other candidate node is settled to within a few microvolts when phi1a
falls: the top plates, the bottom plates of the flip unit and the DAC units, the
reference pins, the sub-ADC hold and the input pins, the next-stage load, and
the refresh capacitors of both CMFB loops. The hold does carry the last input
into the first nanoseconds of phase 1 (57 mV at 5 ns), but the 100 Ω driver
clears it long before phi1a.

## The short across the gap

The output short now conducts whenever phi2 is low (nfet on ck2_b, pfet on
ck2). At tt it closes 3.5 ns after phi2a falls, so the next stage has sampled,
and at the phi2 rise ck2_b falls 44 ps before ck2 rises, so the short opens as
the flip switch closes. Both overlaps only move bottom plates while the top
plates float. The short removes the open-loop run through the 10 ns gap: after
a +0.9 V residue the differential output at the phi2 rise is 109 mV instead of
779 mV. It does not remove the memory, because o1p − o1n at phi1a is the same,
and the held o1 state still drives the outputs to about 0.75 V differential
within 2 ns after the short opens.

| Run at tt | Short on phi1 | Short while phi2 is low |
|---|---|---|
| residue, `--samples 0` (error, worst input) | 0.02129 % FS at +0.9 V | 0.02075 % FS at +0.9 V |
| model bench, memory | 3.08e-4 | 3.11e-4 |
| model bench, agreement | 0.00824 % FS | 0.00782 % FS |
| scratch fit on the model step inputs, memory | 3.20e-4 | 3.15e-4 |

## What removes it

A tgate (wn=1, wp=2) from o1p to o1n on ck1, together with the gap short, takes
the memory below 1e-5 (−6.6e-6 in the model fit on the model step inputs, whose
worst misfit falls from 0.047 to 0.020 mV). The outputs then stay at the common
mode through phase 1 and are within 21 mV of each other at the phi2 rise. The
residue error at tt does not improve (0.0217 % FS on the scratch copy of the
residue bench, worst at −0.9 V), because the static gain error dominates there
and the memory had been partly cancelling it at −0.9 V. The switch sits on the
high-impedance first-stage nodes, so it belongs in the drawn OTA (ota_cmfb
already has o1p, o1n and ck1), and the loop, noise and common-mode benches must
be rerun at every corner before it goes in. A reset from zp to zn should act in
the same way. A wider output short would not help, since the charge sits on the
Miller capacitors.

## Built

The reset is now in the stage, in the ota wrapper (cells/ota.spice), because the
full-scale step at ss_hot otherwise settled too late for the model bench (note
"Model bench: the full-scale step at ss_hot still settling at the read"). On the
model bench at ss_hot the fitted memory fell to −9e-6.
