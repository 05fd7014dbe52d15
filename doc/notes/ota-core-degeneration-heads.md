# OTA core: split degeneration shifted the output common mode

The symmetric core draws each load degeneration resistor as two series segments of 26 um, so that
the two sides can sit interleaved in one common-centroid row with dummies at its ends. The first
extraction of that drawing missed the gain_swing bench's 10 mV window at tt (outputs +0.436 and
-0.465 V from refc), where the old drawing had sat at -5.7 mV of common mode.

The kit's res_high_po model adds a head resistance of about 115 ohm to every instance, so two
segments carry 143 ohm (2.4 %) more than one segment of 52 um. The loads' sources rose by about
3.6 mV against the bias replica, which was still built from whole 52 um units, and the first-stage
CMFB moved the output common mode by -8 mV. Putting one 52 um resistor back into the extracted
netlist gave -6.3 mV again, which confirmed it.

The schematic now shows each degeneration as its two segments, and the bias cell builds the load
replica (xr_n1a to xr_n1c) and the cascode-gate replica (xr_nca, xr_ncb) from the same 26 um
segment. The extracted core then gives -7.0 mV of output common mode in gain_swing at tt and
7.4 mV in the common_mode bench.
