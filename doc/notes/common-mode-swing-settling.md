# Common-mode swing bench: read before the loop had settled

The first cut of benches/common_mode_swing.sp ran five cycles from the
operating point and read the output common mode at the end of the fifth
phase 2. On the OTA drawn before the mirrored CMFB it gave 10 to 28 mV at
tt, ss_cold, ss_hot and ff_hot and 41 to 49 mV at fs_hot, where the limit is
30 mV. The operating point leaves the switched-capacitor loop far from its
target (the output common mode read 0.05 V at the end of the first phase 2 and
0.78 V at the third), and each cycle takes only about two thirds of the error
away, so the fifth cycle was still on the way.

Run for ten cycles, as the common_mode bench is, the same fs_hot deck read 1.7
and 9.5 mV. The bench now runs ten cycles and also prints how far the common
mode moved over the last one, and it gives no error_mv (so the row fails) when
that drift exceeds 1 mV.
