# Trim: range against the pair's linearity and the OTA's gain

The offset bench read an offset sigma of 1.44 mV over 30 seeds at tt, and the trim reached only
5.8 to 6.1 mV either side of code 256 at the OTA input, under 4.5 times any bound with margin.
The range had to grow by about 1.7 while the mean step stays under 50 uV.

Widening the gate swing alone (1/3.4 attenuation, +-130 mV on the auxiliary gates, weight still
1/12) reached 8.8 mV, and the auxiliary pair compressed: its steps at the ends were 21 uV against
44 uV at mid-code, and the compression moves with temperature, which the trim found at 27 C does
not follow.

Doubling the weight instead (1/6 of the pair's gm, one tail finger, 1/7 attenuation, +-64 mV)
was nearly linear and reached 10 mV, but ota_gain_swing fell from 87.8 to 86.45 dB at fs_hot.
The auxiliary drains sit on dp and dn, so their drain conductance lowers the resistance that the
PMOS cascodes multiply, and their current raises the cascodes' vsg and takes vds from the pair.
Raising the NMOS cascode bias to match the larger load current gave back only 0.07 dB.

The cell now splits the range between the two: a 1/8 pair (6.3 uA tail, bias replica one finger
and an eighth) at 1/5 attenuation (+-90 mV). It reaches 9.6 to 10.2 mV at the five corners in
38 to 41 uV mean steps, with end steps about 30 % under those at mid-code, and ota_gain_swing
reads 87.1 dB at fs_hot. All figures are from `signoff sim` of the offset and gain_swing benches
with the extracted core.

The trim_step row first read only the mean step, the span over 511 codes. The
offset bench now also takes the single steps at mid-code (255 to 256 to 257)
and at both ends. On nominal devices the mid-code step is the largest, 44.3 to
44.4 uV at the five corners, and the end steps are 29 to 35 uV. With mismatch
(30 seeds at tt) the mid-code step spreads from 43.5 to 63.2 uV, and 6 of the
30 seeds exceed 50 uV. At that code the whole 7-bit R-2R part hands over to
one thermometer leg, so the mismatch of 400 kohm units shows there as a step
up to 1.4 times the nominal one. The row is judged on nominal devices and is
met. The spread is not repaired: a smaller nominal step no longer reaches
8.78 mV at ss_cold, so the repair is a tenth bit or larger resistor units.
