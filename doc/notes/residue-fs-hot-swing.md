# Residue: stretch row missed at the crossed corner fs_hot

The crossed-corner run of the residue bench (`make crossed-residue`, commit 6473128, drawn
OTA core extracted, the rest schematic) met the 0.1 % FS row at all eight crossings, but at
fs_hot (slow NMOS, fast PMOS in this kit's naming, 1.71 V, 85 C, typical passives) it read
0.073 % FS, over the 0.05 % FS stretch row.

The error sat at the two full-scale inputs (-0.90 mV at +0.9 V and +1.31 mV at -0.9 V), where
the outputs are at 1.35 V and 0.45 V a side. We first blamed the second stage's PMOS load at
the top of the swing, and wrongly. The gain_swing bench (benches/gain_swing.sp) later showed
the cause on the first stage: at fs_hot the fast lvt PMOS lowers the pair's source-gate
voltage, the slow NMOS raises the first-stage node, and the input pair was left with 104 mV of
vds against a vdsat of 121 mV. The OTA gave 69 dB at ±0.45 V a side (schematic, commit
e1209c8), against 86 dB in the budget. The swing itself cost only 2 dB.

The fix is in ota-fs-hot-headroom.md. fs_hot, with resistors and capacitors high as well, is
now a locked corner, and crossed/patvel_crossed.toml keeps the typical-passive crossing as
fs_hot_rc_typical.
