* Next pipeline stage as the load of outp and outn: four 250 fF units a side, half the first stage
* In its phase 2 (our phase 1) units 1 to 3 return from refp, refc or refn by its own code,
* through a copy of our DAC logic, and unit 4 from refc, where the real stage flips it to its
* output near the common mode.
.subckt next_stage outp outn refp refc refn next_cm phi1 phi1_b phi2 phi2_b phi2a t1 t2 t3 t4 t5 t6 vdd vss

* units, 2 fF/um2 on (w + 0.15 um)^2
xcap_p1 top_p bottom_p1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap_p2 top_p bottom_p2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap_p3 top_p bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap_p4 top_p bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap_n1 top_n bottom_n1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap_n2 top_n bottom_n2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap_n3 top_n bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap_n4 top_n bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* sampling on phi2
xsample_p1 outp bottom_p1 phi2 phi2_b vdd vss tgate
xsample_p2 outp bottom_p2 phi2 phi2_b vdd vss tgate
xsample_p3 outp bottom_p3 phi2 phi2_b vdd vss tgate
xsample_p4 outp bottom_p4 phi2 phi2_b vdd vss tgate
xsample_n1 outn bottom_n1 phi2 phi2_b vdd vss tgate
xsample_n2 outn bottom_n2 phi2 phi2_b vdd vss tgate
xsample_n3 outn bottom_n3 phi2 phi2_b vdd vss tgate
xsample_n4 outn bottom_n4 phi2 phi2_b vdd vss tgate

* top plates, opened first at phi2a
xtop_p top_p phi2a next_cm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_n top_n phi2a next_cm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference selects of its code, closed in phi1
xlogic t1 t2 t3 t4 t5 t6 phi1 up1 up1_b dn1 dn1_b mid1 mid1_b up2 up2_b dn2 dn2_b mid2 mid2_b
+ up3 up3_b dn3 dn3_b mid3 mid3_b vdd vss daclogic
xup_p1 bottom_p1 refp up1 up1_b vdd vss tgate
xdn_p1 bottom_p1 refn dn1 dn1_b vdd vss tgate
xmid_p1 bottom_p1 refc mid1 mid1_b vdd vss tgate
xup_n1 bottom_n1 refn up1 up1_b vdd vss tgate
xdn_n1 bottom_n1 refp dn1 dn1_b vdd vss tgate
xmid_n1 bottom_n1 refc mid1 mid1_b vdd vss tgate
xup_p2 bottom_p2 refp up2 up2_b vdd vss tgate
xdn_p2 bottom_p2 refn dn2 dn2_b vdd vss tgate
xmid_p2 bottom_p2 refc mid2 mid2_b vdd vss tgate
xup_n2 bottom_n2 refn up2 up2_b vdd vss tgate
xdn_n2 bottom_n2 refp dn2 dn2_b vdd vss tgate
xmid_n2 bottom_n2 refc mid2 mid2_b vdd vss tgate
xup_p3 bottom_p3 refp up3 up3_b vdd vss tgate
xdn_p3 bottom_p3 refn dn3 dn3_b vdd vss tgate
xmid_p3 bottom_p3 refc mid3 mid3_b vdd vss tgate
xup_n3 bottom_n3 refn up3 up3_b vdd vss tgate
xdn_n3 bottom_n3 refp dn3 dn3_b vdd vss tgate
xmid_n3 bottom_n3 refc mid3 mid3_b vdd vss tgate
xflip_p bottom_p4 refc phi1 phi1_b vdd vss tgate
xflip_n bottom_n4 refc phi1 phi1_b vdd vss tgate

* estimated wire loads, as in the first stage
cw_top_p top_p vss 10f
cw_top_n top_n vss 10f
cw_bottom_p1 bottom_p1 vss 10f
cw_bottom_p2 bottom_p2 vss 10f
cw_bottom_p3 bottom_p3 vss 10f
cw_bottom_p4 bottom_p4 vss 10f
cw_bottom_n1 bottom_n1 vss 10f
cw_bottom_n2 bottom_n2 vss 10f
cw_bottom_n3 bottom_n3 vss 10f
cw_bottom_n4 bottom_n4 vss 10f
.ends next_stage
