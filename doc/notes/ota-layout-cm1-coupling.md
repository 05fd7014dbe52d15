# OTA layout: output CM loop inverted by 0.8 fF into cm1

The first extraction of the drawn core ran the loop bench at tt with a differential margin of
85.9 deg, but both CM loops printed "no valid crossover". The output CM loop gain at 100 Hz was
-960 against +27 on the schematic, and it agreed with the schematic again above 100 kHz.

The cause was 0.7 fF from outn and 0.12 fF from outp to cm1, the gate of the first-stage loads.
The loads' gate track ran directly above the second-stage band's outn track, and it crossed the
output trunks on its way to the loads. cm1 is held only by capacitors, and the first stage has a
very large CM gain, so an output CM step lifts cm1, pulls the first-stage nodes down and the
outputs up again. Below the first-stage pole that local loop exceeds one and turns the sign of
the whole output CM loop. Removing the coupling capacitors from the extracted netlist gave back
+27, which confirmed it.

The layout now keeps cm1 away from every output wire. In ota_core the NMOS cascode band sits
between the second stage and the loads, so its vss ring track shields the loads' gate track, and
the output trunks come first from the left, so no cm1 track crosses them. In ota_cmfb cm1 has its
trunk on the right of the first-stage switches and capacitors, where no output wire reaches, and
the capacitor tracks of the two loops are separated by a vss track. The extracted coupling from
outp, outn and cmo to cm1 is now zero in both cells, and the loop bench at tt gives a CM margin of
92.05 deg on the extracted cells against 92.04 deg on the schematic.
