* Switched-capacitor CMFB networks of the OTA, output loop and first-stage loop
.subckt ota_cmfb outp outn o1p o1n cmo cm1 ck1 ck1_b ck2 ck2_b refc vbp vbn1 vrep vdd vss

* output loop: sense capacitors
* 100 fF each, small beside the 1 pF next-stage load
xc_op outp cmo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_on outn cmo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* output loop: capacitors refreshed to refc - vbp in phase 1
* 200 fF, twice the sense capacitor, so a settled error falls to a third each cycle
xc_rp ref_tp ref_bp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc_rn ref_tn ref_bn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* wn=1: about 7 kohm at ss_cold, 1.4 ns with 200 fF
xs_rtp ref_tp refc ck1 ck1_b vdd vss tgate wn=1 wp=2
xs_rbp ref_bp vbp ck1 ck1_b vdd vss tgate wn=1 wp=2
xs_rtn ref_tn refc ck1 ck1_b vdd vss tgate wn=1 wp=2
xs_rbn ref_bn vbp ck1 ck1_b vdd vss tgate wn=1 wp=2
xs_otp ref_tp outp ck2 ck2_b vdd vss tgate wn=1 wp=2
xs_obp ref_bp cmo ck2 ck2_b vdd vss tgate wn=1 wp=2
xs_otn ref_tn outn ck2 ck2_b vdd vss tgate wn=1 wp=2
xs_obn ref_bn cmo ck2 ck2_b vdd vss tgate wn=1 wp=2

* first-stage loop: sense capacitors
* 50 fF each, kept small because they load the high-impedance first-stage nodes
xc_1p o1p cm1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_1n o1n cm1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* first-stage loop: capacitors refreshed to vrep - vbn1 in phase 1
* 100 fF, twice the sense capacitor
xc_r1p first_tp first_bp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_r1n first_tn first_bn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* minimum lvt width: 100 fF needs only about 2 ns, and less charge reaches the first-stage nodes
xs_1tp first_tp vrep ck1 ck1_b vdd vss tgate wn=0.42 wp=0.84
xs_1bp first_bp vbn1 ck1 ck1_b vdd vss tgate wn=0.42 wp=0.84
xs_1tn first_tn vrep ck1 ck1_b vdd vss tgate wn=0.42 wp=0.84
xs_1bn first_bn vbn1 ck1 ck1_b vdd vss tgate wn=0.42 wp=0.84
xs_2tp first_tp o1p ck2 ck2_b vdd vss tgate wn=0.42 wp=0.84
xs_2bp first_bp cm1 ck2 ck2_b vdd vss tgate wn=0.42 wp=0.84
xs_2tn first_tn o1n ck2 ck2_b vdd vss tgate wn=0.42 wp=0.84
xs_2bn first_bn cm1 ck2 ck2_b vdd vss tgate wn=0.42 wp=0.84

* first-stage reset in phase 1
* The Miller capacitors push about half of the last residue onto o1p - o1n once the outputs are
* shorted, and the next amplification then starts from up to 0.75 V the wrong way, which left
* the full-scale step at ss_hot still settling at the read. wn=1: 8 kohm against the 2.4 pF
* Miller capacitors is 20 ns at ss_cold. It sits in this cell, on the centre line between o1p and o1n.
xreset_first o1p o1n ck1 ck1_b vdd vss tgate wn=1 wp=2
.ends ota_cmfb
