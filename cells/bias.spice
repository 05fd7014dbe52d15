* OTA bias generator, every branch mirrored from the 10 uA bench current
.subckt bias ibias vbt vbp vbpc vbnc vcp vbn1 vrep vdd vss

* input diode, 10 uA
* gm/ID 14.5 at L = 2; the same gate sets the 10 uA sinks of vbp, vbpc and vcp
xn_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS reference, 10 uA
* copy of the input diode
xn_p vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* unit of every PMOS source, gm/ID 12; L = 0.5 like the second-stage loads that share its level
xp_ref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* tail reference, 10 uA, cascoded like the tail
* L = 2 like the tail fingers, so the tail tracks this diode at every corner; w = 72 against
* the fingers' 60 sets the 50 uA tail. Low-voltage cascode: the gate is taken from the
* cascode's drain, so the L = 2 device sees the tail's 0.19 V of vds.
xn_t vbt ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_t vbt_mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
* same density as a tail cascode finger (25 um at 8.3 uA)
xp_tc vbt vbpc vbt_mid vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* tail cascode gate
* 19 kohm, 0.19 V at 10 uA: the vds of the tail and of its copies below
xr_tc vdd tc_top vss sky130_fd_pr__res_high_po w=0.69 l=40
* replica of one tail cascode finger at one sixth of the tail current
xp_tcr vbpc vbpc tc_top vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* copy of the input diode
xn_tc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS cascode gate
* unit source
xp_nc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* 45 kohm, 0.45 V: the degenerated first-stage loads get this much below the cascodes
xr_nc vbnc vbnc_diode vss sky130_fd_pr__res_high_po w=0.69 l=95
* replica of one NMOS cascode finger at one third of its current
xn_nc vbnc_diode vbnc_diode vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.97 as=0.97 pd=7.24 ps=7.24

* nominal gate of the first-stage loads
* The source copies the cascoded tail, so the replica load carries exactly one third of a load's
* current and vbn1 is what the loads need with the first-stage nodes at vrep.
* one tail finger and a twelfth at L = 2: the loads also carry the trim pair's 4.2 uA, and
* without it the first-stage CM sits 19 mV high and the output CM 30 mV low at ff_hot
xp_n1 n1_mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=65 l=2 ad=18.85 as=18.85 pd=130.58 ps=130.58
xp_n1c vbn1 vbpc n1_mid vdd sky130_fd_pr__pfet_01v8 w=27.1 l=1 ad=7.86 as=7.86 pd=54.78 ps=54.78
* replica NMOS cascode finger
xn_n1c vbn1 vbnc vbn1_mid vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.97 as=0.97 pd=7.24 ps=7.24
* replica load finger, gate on the cascode drain so its vds equals the load's
xn_n1 vbn1_mid vbn1 n1_deg vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* three copies of the load's degeneration in series, heads included, for three times its value
xr_n1a n1_deg n1_deg2 vss sky130_fd_pr__res_high_po w=2.85 l=52
xr_n1b n1_deg2 n1_deg3 vss sky130_fd_pr__res_high_po w=2.85 l=52
xr_n1c n1_deg3 vss vss sky130_fd_pr__res_high_po w=2.85 l=52

* second-stage gate replica and PMOS cascode gate
* two units, 20 uA: 10 uA into the replica diode, 10 uA through the cascode replica
xp_cp cp_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 22 kohm, 0.22 V: the first-stage PMOS cascodes get this much vds over the replica level
xr_cp cp_top vrep vss sky130_fd_pr__res_high_po w=0.69 l=46.5
* replica of one second-stage finger at one eighth of its current; its level is the first-stage CM target
xn_rep vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica of one first-stage PMOS cascode finger, own well like the cascodes
xp_cpr vcp vcp cp_top cp_top sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* copy of the input diode; vcp is only 0.25 to 0.5 V, above its 0.12 V vdsat
xn_cp vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* decoupling
* The CMFB capacitors are refreshed from vbp, vbn1 and vrep every phase 1.
xc_vbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc_vbn1 vbn1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_vrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* estimated wire loads
cw_vbt vbt vss 5f
cw_vbp vbp vss 5f
cw_vbnc vbnc vss 5f
cw_vbpc vbpc vss 5f
cw_vcp vcp vss 5f
cw_vbn1 vbn1 vss 5f
cw_vrep vrep vss 5f
.ends bias
