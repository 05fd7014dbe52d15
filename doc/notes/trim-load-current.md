# Trim: output CM 36 mV low from the trim pair's current

With the trim cell in place, the common-mode bench read 36.4 mV of output CM error at ff_hot
(limit 30 mV), where it had read 6.2 mV without the trim. The noise bench showed the same shift
in its operating point: both outputs at 0.866 V instead of 0.894 V.

The auxiliary pair's tail (4.2 uA, a twelfth of the main tail) flows into dp and dn, so each
first-stage load carries 27.1 uA instead of 25 uA. The first-stage CMFB copies vbn1 from a
replica load that still carried one third of 25 uA. To sink the extra current through the
6.5 kohm degeneration, the load gates had to sit about 19 mV higher, and the passive SC loop
can only get that by letting the first-stage common mode rise by the same amount above vrep.
The second stages then ran harder, and the output CMFB pulled cmo away from vbp, which left
the output common mode 30 mV low.

The replica source in the bias cell is now one tail finger and a twelfth (W = 65 against 60,
its cascode 27.1 against 25), so vbn1 is what the loads need with the trim pair's current
included. The common-mode bench reads 7.2 mV at ff_hot again (4.7 mV at tt), and the noise
bench's outputs sit at 0.894 and 0.893 V. All figures are from `signoff sim` of common_mode and
noise at ff_hot on the schematic.
