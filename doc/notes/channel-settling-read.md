# Channel settling: the sample read inside the top-plate edge

The first cut of the channel bench read the sampling units,
v(xdut.xmdac.bottom_p1) − v(xdut.xmdac.bottom_n1), as ck1a fell through
vdd/2, the moment the top plates open. At tt every judged sample read 1.54 to
1.55 mV short of its channel (−1.55 mV at +0.8 V, +1.55 mV at −0.8 V), seven
times the 0.22 mV of the row, and the pins read 0.17 mV at the same instant
(`signoff sim` of channel_settling at tt on the working tree after commit
e8af6d3, with the driver of the datasheet).

## Cause

The driver was not the cause. Until phi1a crossed vdd/2 at 486.5 ns the units
sat within about 1 uV of their channel. The error grew to 1.6 mV in the next
0.4 ns, while ck1a fell, and passed back through zero 0.15 ns later. As ck1a falls,
the top-plate nfets pull both top plates, and the bottom plates follow
through the sampling switches. That kick is common mode, but the switches are
not alike on the two sides. The side at 1.3 V conducts mostly through its
pfets and the side at 0.5 V through its nfets, so the bottom plates move
apart by up to 1.6 mV for a few tenths of a nanosecond. At the 50 % point of
ck1a the top-plate nfets are already nearly off (gate at 0.9 V, source at
vcmi, 0.6 V), so the read fell on the peak of that transient.

The units keep very little of it. Once the top plates float, the charge on
each top plate is fixed, and the voltage across the units changes only by the
top plate's share of parasitic capacitance. We fitted

    (bottom_p1 − top_p) − (bottom_n1 − top_n) = V_held + k·(top_p − top_n)

over 487.6 to 489.3 ns of each conversion, between the top plates opening and
the sampling switches opening. k came out at 0.13 to 0.18, which with the
units' 1.8 to 2.3 pF a side is 0.29 to 0.33 pF of parasitic on each top
plate. V_held, the
input that the kept charge stands for, is within the figures below of its
channel (the raw files of the five-corner run in "Channel settling: the
driver and the five corners", schematic with the extracted OTA core and
CMFB):

| Corner | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Units at the ck1a crossing (mV) | 1.554 | 1.320 | 1.132 | 1.684 | 0.912 |
| Charge kept, as input (mV) | 0.050 | 0.021 | 0.015 | 0.092 | 0.016 |

The kept part shrinks each channel, so it acts as a gain error of 1e-4 at the
most. It is the stage's own top-plate charge, which any driver meets, and the
residue rows see it through the held inputs.

## Fix

The bench reads the units as phi1a falls through vdd/2 at the stage's pin,
before the clock buffers pass the edge on to ck1a. There the units still
follow the pins and hold what the driver delivered. measure.channel prints
the value at the ck1a crossing beside the figure as edge_error_mv, so that the
transient stays in view, and the deck keeps the top plates in its raw file
for the fit above.
