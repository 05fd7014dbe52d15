# OTA core layout: first run of the symmetric script

The first GDS from layout/ota_core.py shorted o1p to o1n and vdd to vss in LVS. The function that
maps a left-half x to the side being drawn multiplied by the side's sign, so the left half's side
columns were drawn at +x and every track of the second stages ran across the cell to the wrong
risers. The function now negates x on the right only.

KLayout also reported rpm.2 between the degeneration segments, which stood 1.0 um apart, so their
RPM layers were 0.6 um apart against 0.84 um. The segments are now 1.3 um apart.
