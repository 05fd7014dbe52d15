# Planted fault: the first threshold slip was lost to the search bracket

The circuit fault that moves a model figure was first planted as the top
ladder unit drawn with l=69 in place of l=6.9. We expected about 200 mV on
the outer thresholds. At ss_hot (`signoff sim ... thresholds` on a patched
copy) the search stopped instead with "no flip between -812.50 and -312.50 mV".
A long top unit pulls every tap down, so the outer reference pair sits about
150 mV below the input common mode. The differential-difference comparator's
reference pair then has less gain, and the threshold moves past the window.
A crash is no catch, and with the old ±100 mV window even a plain tap slip of
225 mV would have crashed the search.

We made two changes. The search window is now ±250 mV (measure/thresholds.py),
so a threshold far outside its 60 mV limit is measured, not lost. The fault is
now comparator_tap_copy, with comparator 2 wired to comparator 3's taps,
which keeps the tap common mode. It reads 232 to 234 mV at every corner.
