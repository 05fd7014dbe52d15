# Crossed corners: fs_hot defined twice

Once fs_hot became a locked corner (fs, 1.71 V, 85 C, resistors and capacitors
high), crossed/patvel_crossed.toml still defined a crossed corner of the same
name with typical passives. `signoff validate` read the file without a word,
and a `signoff sim` of tgate at fs_hot took the locked definition: its deck
loaded the high resistor and capacitor parameters. measure.crossed, which
merged the corners of the included files in order, kept the crossed one and
would have labelled that run "typical" in doc/crossed_corners.rst.

The crossed corner is now fs_hot_rc_typical, in the configuration and in
CROSSED_CORNERS of the Makefile, and measure.crossed stops on a corner that a
configuration or its included files define twice. The run of commit 6473128
in doc/crossed_corners*.rst predates the locked fs_hot, so its fs_hot column
is the typical-passive crossing.
