# Channel settling: the driver and the five corners

In the product a multiplexer steps to another channel every conversion, and
the hub's buffer drives inp and inn through a charge-bucket RC.
benches/channel_settling.sp builds that input around the stage fixture. Two
channels, +0.8 V and −0.8 V differential about 0.9 V, each behind 100 ohm,
alternate through kit transmission gates (the default tgate, wn=4 wp=8) onto
the buffer. The selects come from pulse sources with 1 ns edges. The old
channel opens from 490 ns, after phi1a has fallen at 486 ns and the hold and
the sampling switches are off, and the new one closes from 492 ns. The driver
then has the rest of the conversion and the next sampling phase to settle.

## The driver

| Part | Figure, a side |
|---|---|
| Buffer gain | 1 |
| Buffer bandwidth | 20 MHz, one pole |
| Buffer slew rate | 20 V/us |
| Buffer output resistance | 50 ohm |
| Buffer input capacitance | 0.3 pF |
| Bucket resistor | 100 ohm in series |
| Bucket capacitor | 20 pF of MIM (100 × 100 um) from the pin to vss |

The buffer is behavioural, because it belongs to the hub. A tanh
transconductor into 1 pF gives the pole and the slew limit, and a unity-gain
source behind 50 ohm drives the bucket. Each change of channel is a 1.6 V
differential step. It slews for about 40 ns and was within 10 uV of the new
channel about 110 ns after the new select closed. As phase 1 starts, the
units return from the DAC levels and the hold from 0.9 V, and the pins jump
by 171 to 196 mV differential. The bucket recovers with (50 + 100) ohm ×
(20 + 7.1) pF, about 4 ns, and the pins were within 10 uV of the channel 44 to
56 ns into the phase (tt, ss_cold and ff_hot of the run below).

## Figures

`signoff sim` of channel_settling and input_capacitance at the five corners on
commit 99b6dfb, schematic with the extracted OTA core and CMFB. Two
conversions settle the stage, then eight samples are judged, four of each
channel. The figure is read on the sampling units as phi1a falls through
vdd/2 at the stage's pin (note "Channel settling: the sample read inside the
top-plate edge").

| Corner | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| error_mv | 0.00113 | 0.00016 | 0.00048 | 0.00243 | 0.00214 |
| pin_error_mv | 0.00014 | 0.00002 | −0.00007 | 0.00025 | 0.00050 |
| edge_error_mv, at the ck1a crossing | 1.5537 | 1.3204 | 1.1319 | 1.6841 | 0.9119 |
| input_capacitance_pf | 7.144 | 7.906 | 7.968 | 6.376 | 7.980 |
| Run time of channel_settling | 207 s | 206 s | 186 s | 192 s | 190 s |

Every corner is at least 90 times under the row's 0.22 mV. Half a nanosecond
before the read, at 486 ns, the units were within 0.25 uV of their channel at
every corner, so each figure is the first microvolt or two of the top-plate
edge. ff_hot reads the most, because its clock buffers are the fastest and
the edge starts nearest the read. It is also the corner whose units keep the
most top-plate charge (0.092 mV as input). The row therefore runs at tt and
ff_hot.

With error_mv printed as it stands (commit 59bd8c7), `signoff sim` of the
bench judged the row met at tt and ff_hot with the same figures.

The runs took 186 to 207 s a corner, two at a time on a shared machine, so the
row adds about 7 CPU minutes to CI. input_capacitance takes under half a
minute a corner.

## A driver that does not settle

To see the bench catch a slow driver, the deck ran at tt with the bucket
resistor at 5 kohm (`--at bucket_ohm=5000`, on the working tree just before
commit 99b6dfb, whose deck differs only in a comment). Phase 1 then recovers
with 5.05 kohm × 27 pF, about 137 ns, and every judged sample read 8.15 to
8.16 mV short of its channel, with the pins 8.14 to 8.15 mV off.
