# OTA layout: tail fingers narrower than their replica

The first layout drew the tail as twelve fingers of 30 um. The common_mode bench at tt then gave
an output common mode error of 10.7 mV on the extracted core against 3.9 mV on the schematic, and
the loop bench's operating point sat 5 mV low.

The schematic's six 60 um fingers are each a copy of the 60 um replica in the bias cell, for the
reason given in "OTA: 35 mV output CM offset from replica widths". Halving the finger width
moved the tail's current density away from the replica's and shifted both common modes.

The tail is now drawn as six fingers of 60 um, and the PMOS cascodes keep their three fingers of
40 um. Every mirrored device is drawn with the schematic's finger width. The common_mode bench at
tt now gives 4.0 mV on the extracted core.
