* Next pipeline stage as the load of outp and outn: 1 pF a side, its bottom plate returned in its
* phase 2 (our phase 1) from refp, refc or refn by the sign of its own code
* The real stage has four 250 fF units and returns one to three of them from refp or refn, so one
* plate of 1 pF on the reference draws at least the charge of the real units on every code. Four
* separate units cost about 40 % more run time in every residue deck.
.subckt next_stage outp outn refp refc refn next_cm phi1 phi1_b phi2 phi2_b phi2a
+ up up_b mid mid_b down down_b vdd vss

* sampling on phi2, top plates opened first at phi2a
* 1 pF a side, 2 fF/um2 on (w + 0.15 um)^2; the top-plate nfets are our own stage's, w=8 for
* about 0.1 ns with 1 pF
xload_p outp bottom_p phi2 phi2_b vdd vss tgate
xload_n outn bottom_n phi2 phi2_b vdd vss tgate
xcap_p top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_n top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtop_p top_p phi2a next_cm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_n top_n phi2a next_cm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom plates onto the DAC level in phi1
xdac_p bottom_p dac_p phi1 phi1_b vdd vss tgate
xdac_n bottom_n dac_n phi1 phi1_b vdd vss tgate

* DAC level of the code, held for a conversion and changed while the plates are away
xup_p dac_p refp up up_b vdd vss tgate
xmid_p dac_p refc mid mid_b vdd vss tgate
xdown_p dac_p refn down down_b vdd vss tgate
xup_n dac_n refn up up_b vdd vss tgate
xmid_n dac_n refc mid mid_b vdd vss tgate
xdown_n dac_n refp down down_b vdd vss tgate

* estimated wire loads
cw_top_p top_p vss 10f
cw_top_n top_n vss 10f
cw_bottom_p bottom_p vss 15f
cw_bottom_n bottom_n vss 15f
cw_dac_p dac_p vss 5f
cw_dac_n dac_n vss 5f
.ends next_stage
