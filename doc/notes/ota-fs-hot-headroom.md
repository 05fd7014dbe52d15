# OTA: first-stage headroom at fs_hot

At fs_hot (slow NMOS, fast PMOS, 1.71 V, 85 C, resistors high) the room between the tail and
the first-stage node is the least of any corner. The old bias split it with IR drops (19, 22
and 45 kohm at 10 uA), so the split moved with the resistor corner, and the pair was in triode:
104 mV of vds against 121 mV of vdsat, 69 dB of OTA gain at ±0.45 V a side (gain_swing bench,
schematic, commit e1209c8). ff_hot read 84.8 dB on the same bench.

Four things were tried, each at all five locked corners on the schematic with
`signoff sim` of benches/gain_swing.sp.

1. Pair well on vdd, and every cascode level from a wide-swing diode instead of a resistor
   drop (tail cascode, NMOS cascode, and the PMOS cascode from a replica of the pair's tail).
   With both pair and cascode about 50 mV over vdsat at fs_hot the gain was only 75 dB. The
   room there was 375 mV, not the 403 mV that a hand estimate gave, and BSIM's vdsat is not
   where the output resistance recovers: the L = 1 cascode had a gm/gds of 11 at fs_hot
   against 54 at tt.
2. A vrep replica at half the second stage's density, to lower the first-stage node. It gave
   the room, but the output CMFB compares the second-stage PMOS against its vbp unit, so the
   lower NMOS current moved the output CM by 80 mV. Dropped.
3. Second-stage NMOS twice as wide (W = 160) with vrep at its density: the node falls about
   40 mV at the same current, and the room at fs_hot grew to 417 mV. The NMOS half still keeps
   more than 50 mV over vdsat on its cascode. 80.4 dB at fs_hot.
4. The PMOS cascode at L = 2 (W = 240) and the pair at L = 1 (W = 100), the pair replica and
   trim pair with them, and the cascode diode retuned to 8 times the cascode's density. 87.8 dB
   at fs_hot and 96.7 to 100.2 dB elsewhere, on the extracted core (gain_swing, all five
   corners, commit 5e52bee). The pair is 54 to 77 mV over vdsat and its cascode 84 to 485 mV.

The fourth is the design. Its cost is gate capacitance: the pair's 0.26 pF a side lowers the
feedback factor by about 5 %, and the cascode's larger drain area sits on the first-stage
node.
