# Residue: stretch row missed at the crossed corner fs_hot

The crossed-corner run of the residue bench (`make crossed-residue`, commit 6473128, drawn
OTA core extracted, the rest schematic) met the 0.1 % FS row at all eight crossings, but at
fs_hot (fast NMOS, slow PMOS, 1.71 V, 85 C) it read 0.073 % FS, over the 0.05 % FS stretch row.
On the schematic before the core was drawn and trimmed the same corner read 0.061 % FS.

The error is not spread over the inputs. Every held input whose residue stays within
±370 mV is within 0.39 mV of ideal there, as at the locked corners, and only the two
full-scale inputs, whose residue is ±0.9 V differential, are worse: -0.90 mV at +0.9 V and
+1.31 mV at -0.9 V. At ±0.9 V the outputs sit at 1.35 V and 0.45 V a side, so a slow PMOS load
of the second stage keeps only 0.36 V of vds at 1.71 V. We read this as the OTA's gain falling
at the top of its swing, but the gain at that level was not measured on its own.

No change was made. The stretch row gates nothing and the crossing is outside the locked
corners. A longer PMOS load in the second stage would raise its output resistance, but it
moves the vbp reference, the CMFB's gate load and the output CM recovery with it, so it waits
for a bench that measures the OTA gain at ±0.45 V a side.
