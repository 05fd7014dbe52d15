# OTA layout: Magic counts the MIM plate area twice

Magic's extraction of ota_core put 116.6 fF between outp and zp on top of the
four Miller capacitor units. `make mim-unit` draws one 17.15 um unit alone (the
Capacitor of layout/devices.py, with a met3 stub to each plate) and extracts it
with `signoff extract`. Beside the cap_mim_m3_1 device (about 601 fF from the kit's
typical area and perimeter terms at the drawn 17.15 um) the netlist holds 25.8 fF from the bottom to the top
plate. The met4 sheet over the capm layer is 16.75 um square (281 um²), and
the tech file's met4-over-met3 overlap of 84.03 aF/um² gives 23.6 fF for it,
with fringe making up the rest. So Magic treats the capm region as met3 under
met4 and adds the plate area as wiring.

That capacitance is counted twice. The capm top plate sits between met3 and
met4 and is tied to met4 through the via3 array, so it screens met3 from met4,
and the field across the thin MIM dielectric is already the device. The
extracted benches therefore see each Miller capacitor about 4.3 % large (26 fF
a unit, 103 fF of the 2.4 pF), on top of the real wiring.

A larger Cc lowers the crossover, so the extracted phase margins read a little
high and the settling a little slow, and the first stage's kT/Cc noise reads
about 2 % low in rms. The CMFB's units carry a similar share by the same
reckoning (3.7 % by area for a 6.92 um unit), alike on both sides, so the sense
weights stay equal. A trial drawing of the unit with a
1 um met4 frame in place of the full sheet (extracted once, not kept in the
project) cut the extra capacitance to 11.5 fF, because the frame's inner edges
still fringe onto the plate. We keep the full sheet,
which gives the top plate its lowest resistance, and read the figures above
with this bias in mind.
