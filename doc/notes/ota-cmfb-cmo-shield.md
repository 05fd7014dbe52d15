# OTA layout: cmo beside the first-stage refresh capacitor

The first mirrored drawing of ota_cmfb gave exactly equal capacitances from outp and outn to cmo,
but its extraction showed 0.91 fF from cmo into cm1 once the phase-2 nets were merged: 0.37 fF to
each of first_bp and first_bn and 0.18 fF directly. Most of it came from the cmo lane, which ran
1.2 um beside the bottom plate of the first-stage refresh capacitor over its whole height. cmo
follows the output common mode through the sense capacitors, so this coupling would close the
same positive loop through the first stage as the outputs did in "OTA layout: output CM loop
inverted by 0.8 fF into cm1".

The output column was moved out by 1 um, and a grounded met3 shield now runs between the two
loops, beside the sense capacitors and then beside the refresh capacitors up to the ptap strip.
The extraction now gives 0.000 fF from cmo and 0.004 fF from each output into cm1.
