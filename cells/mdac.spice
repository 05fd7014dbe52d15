* Gain-of-4 flip-around MDAC, bottom-plate sampled, four units per side
.subckt mdac inp inn top_p top_n outp outn refp refc refn ladder_top ladder_bottom vcmi ck1 ck1_b ck1a ck2 ck2_b
+ up1 up1_b dn1 dn1_b mid1 mid1_b up2 up2_b dn2 dn2_b mid2 mid2_b up3 up3_b dn3 dn3_b mid3 mid3_b vdd vss

* sampling capacitors
* 0.5 pF each: 2 fF/um2 on (w + 0.15 um)^2, so 15.66 um a side. Top plate (c0) on the summing node,
* because the bottom plate carries the larger parasitic to substrate.
xcp1 top_p bottom_p1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp2 top_p bottom_p2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3 top_p bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp4 top_p bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn1 top_n bottom_n1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn2 top_n bottom_n2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3 top_n bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn4 top_n bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* input sampling on phi1
* wn=8 wp=16 keeps the tau with 0.5 pF under 0.5 ns at ss_cold
xsample_p1 inp bottom_p1 ck1 ck1_b vdd vss tgate wn=8 wp=16
xsample_p2 inp bottom_p2 ck1 ck1_b vdd vss tgate wn=8 wp=16
xsample_p3 inp bottom_p3 ck1 ck1_b vdd vss tgate wn=8 wp=16
xsample_p4 inp bottom_p4 ck1 ck1_b vdd vss tgate wn=8 wp=16
xsample_n1 inn bottom_n1 ck1 ck1_b vdd vss tgate wn=8 wp=16
xsample_n2 inn bottom_n2 ck1 ck1_b vdd vss tgate wn=8 wp=16
xsample_n3 inn bottom_n3 ck1 ck1_b vdd vss tgate wn=8 wp=16
xsample_n4 inn bottom_n4 ck1 ck1_b vdd vss tgate wn=8 wp=16

* top plates to vcmi, opened first on phi1a
* w=8 gives about 0.1 ns with 2 pF, and the injected charge is common mode
xtop_p top_p ck1a vcmi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_n top_n ck1a vcmi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* flip unit 4 to the output on phi2
* 2x the default width: its pole with 0.39 pF sits inside the loop, near 500 MHz at ss_cold
xflip_p bottom_p4 outp ck2 ck2_b vdd vss tgate wn=8 wp=16
xflip_n bottom_n4 outn ck2 ck2_b vdd vss tgate wn=8 wp=16

* reference switches, units 1 to 3
* default size: 1.7 kohm with 0.5 pF is 0.85 ns, far inside the loop's own settling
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

* output short while phi2 is low, so it also spans both non-overlap gaps
* It closes one buffer delay after phi2 falls, about 3 ns after phi2a has opened the next
* stage's top plate, and it opens on the ck2_b edge that closes the flip pfets. Either overlap
* only moves bottom plates while the top plates float, so no sampled charge changes.
* default size, about 1.7 kohm: it only holds the outputs together, and a wider one would not
* clear the charge that the Miller capacitors keep from the last residue
xshort outp outn ck2_b ck2 vdd vss tgate

* vcmi divider on the ladder pins
* 1 of 6 equal segments below the tap: 0.45 V + 0.9 V / 6 = 0.6 V; about 10 kohm each, 15 uA
xdiv1 ladder_bottom vcmi vss sky130_fd_pr__res_high_po w=0.69 l=20
xdiv2 vcmi divider2 vss sky130_fd_pr__res_high_po w=0.69 l=20
xdiv3 divider2 divider3 vss sky130_fd_pr__res_high_po w=0.69 l=20
xdiv4 divider3 divider4 vss sky130_fd_pr__res_high_po w=0.69 l=20
xdiv5 divider4 divider5 vss sky130_fd_pr__res_high_po w=0.69 l=20
xdiv6 divider5 ladder_top vss sky130_fd_pr__res_high_po w=0.69 l=20
* 2 pF holds vcmi while eight top plates draw their charge at phi1
xdecouple vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* estimated wire loads (bottom plates include the MIM bottom plate to substrate)
cw_top_p top_p vss 10f
cw_bottom_p1 bottom_p1 vss 15f
cw_bottom_p2 bottom_p2 vss 15f
cw_bottom_p3 bottom_p3 vss 15f
cw_bottom_p4 bottom_p4 vss 15f
cw_top_n top_n vss 10f
cw_bottom_n1 bottom_n1 vss 15f
cw_bottom_n2 bottom_n2 vss 15f
cw_bottom_n3 bottom_n3 vss 15f
cw_bottom_n4 bottom_n4 vss 15f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vcmi vcmi vss 20f
.ends mdac
