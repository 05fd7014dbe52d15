* Sub-ADC: threshold ladder and six comparators
.subckt subadc inp inn ladder_top ladder_bottom ck1a ck1a_b ck1a_hold_b ck2 ck2_b t1 t2 t3 t4 t5 t6 vdd vss

xladder ladder_top ladder_bottom tap_p5 tap_p3 tap_p1 middle tap_n1 tap_n3 tap_n5 vss ladder

* input hold, opened with the MDAC's top plates as phi1a falls
* The comparators kick their input gates as they strobe. Fed straight from inp and inn,
* that kick sagged through whatever drove the stage, and the outer thresholds moved by
* 92 mV between a 25 and a 400 ohm driver. Behind these switches it lands on fixed
* capacitance instead. wn=8 wp=16 as the sampling switches: about 4 ns with 4.5 pF.
* The pfets have their own gate drive, ck1a_hold_b, because on the strobe they still
* conducted for inputs near vdd while the comparators integrated.
xhold_p inp held_p ck1a ck1a_hold_b vdd vss tgate wn=8 wp=16
xhold_n inn held_n ck1a ck1a_hold_b vdd vss tgate wn=8 wp=16
* three tap units a side, because each held node carries the gates of six comparators
* and each tap those of two, so the two sags match
xc_held_p1 held_p vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xc_held_p2 held_p vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xc_held_p3 held_p vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xc_held_n1 held_n vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xc_held_n2 held_n vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xc_held_n3 held_n vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* hold reset to the ladder's 0.9 V midpoint in phase 2, so that the input sees no charge
* left from the last sample when phase 1 closes the hold again
* wn=1 wp=2: about 8 kohm at ss_cold, so 36 ns with 4.5 pF, 13 time constants in phase 2.
* The two sides draw opposite charge, so the midpoint returns to 0.9 V within the phase.
xreset_p held_p middle ck2 ck2_b vdd vss tgate wn=1 wp=2
xreset_n held_n middle ck2 ck2_b vdd vss tgate wn=1 wp=2

* comparator k is high when inp - inn exceeds refp - refn
* The latches reset while ck1a_b is low and decide on its rising edge.
xcomp1 held_p held_n tap_n5 tap_p5 ck1a_b t1 vdd vss comparator
xcomp2 held_p held_n tap_n3 tap_p3 ck1a_b t2 vdd vss comparator
xcomp3 held_p held_n tap_n1 tap_p1 ck1a_b t3 vdd vss comparator
xcomp4 held_p held_n tap_p1 tap_n1 ck1a_b t4 vdd vss comparator
xcomp5 held_p held_n tap_p3 tap_n3 ck1a_b t5 vdd vss comparator
xcomp6 held_p held_n tap_p5 tap_n5 ck1a_b t6 vdd vss comparator

* estimated wire loads
* held inputs and strobe run past all six comparators
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_held_p held_p vss 20f
cw_held_n held_n vss 20f
* midpoint out to the reset switches
cw_middle middle vss 5f
cw_ck ck1a_b vss 15f
* each tap runs to two comparators
cw_p5 tap_p5 vss 5f
cw_p3 tap_p3 vss 5f
cw_p1 tap_p1 vss 5f
cw_n1 tap_n1 vss 5f
cw_n3 tap_n3 vss 5f
cw_n5 tap_n5 vss 5f
.ends subadc
