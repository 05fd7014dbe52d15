* OTA bias generator, every branch mirrored from the 10 uA bench current
.subckt bias ibias vcmi vbt vbp vbpc vbnc vcp vbn1 vrep vdd vss

* input diode, 10 uA
* gm/ID 14.5 at L = 2; the same gate sets the sinks of vbp, vbpc, vbt and vcp
xn_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS reference, 10 uA
* copy of the input diode
xn_p vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* unit of every PMOS source, gm/ID 12; L = 0.5 like the second-stage loads that share its level
xp_ref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* tail reference, 10 uA, cascoded like the tail
* L = 2 like the tail fingers, so the tail tracks this diode at every corner; w = 72 against
* the fingers' 60 sets the 50 uA tail. Low-voltage cascode: the gate is taken from the
* cascode's drain, so the L = 2 device sees the tail's vds.
xn_t vbt ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_t vbt_mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
* same density as a tail cascode finger (25 um at 8.3 uA)
xp_tc vbt vbpc vbt_mid vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* tail cascode gate
* Wide-swing: a diode at 11 times the current density of a tail cascode finger sets the tail's
* vds as a multiple of the cascode's overdrive, so it follows vdsat over corners and bias current
* instead of a resistor's drop. 157 mV against 86 mV of vdsat at ss_cold, with 76 mV over
* vdsat left to the cascode under the pair's raised tail.
xp_tcr vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
* copy of the input diode
xn_tc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS cascode gate
* 12.5 uA, so that two degeneration units in series drop what one drops under a 25 uA load
xp_nc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.5 ad=2.72 as=2.72 pd=19.34 ps=19.34
* wide-swing diode at 10 times a cascode finger's density, over a replica of the degeneration,
* so the loads keep a multiple of the cascode's overdrive as vds (0.16 to 0.21 V); the replica is
* built from the core's 26 um segments
xn_nc vbnc vbnc vnc_deg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr_nca1 vnc_deg xr_nca_mid vss sky130_fd_pr__res_high_po w=2.85 l=26
xr_nca2 xr_nca_mid vnc_deg2 vss sky130_fd_pr__res_high_po w=2.85 l=26
xr_ncb1 vnc_deg2 xr_ncb_mid vss sky130_fd_pr__res_high_po w=2.85 l=26
xr_ncb2 xr_ncb_mid vss vss sky130_fd_pr__res_high_po w=2.85 l=26

* nominal gate of the first-stage loads
* The source copies the cascoded tail, so the replica load carries exactly one third of a load's
* current and vbn1 is what the loads need with the first-stage nodes at vrep.
* one tail finger and an eighth at L = 2: the loads also carry the trim pair's 6.3 uA, and
* without it the first-stage CM sits high and the output CM low
xp_n1 n1_mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=67.5 l=2 ad=19.58 as=19.58 pd=135.58 ps=135.58
xp_n1c vbn1 vbpc n1_mid vdd sky130_fd_pr__pfet_01v8 w=28.13 l=1 ad=8.16 as=8.16 pd=56.84 ps=56.84
* replica NMOS cascode finger
xn_n1c vbn1 vbnc vbn1_mid vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.97 as=0.97 pd=7.24 ps=7.24
* replica load finger, gate on the cascode drain so its vds equals the load's
xn_n1 vbn1_mid vbn1 n1_deg vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* three copies of the load's degeneration in series, two segments each as drawn in the core,
* heads included, for three times its value
xr_n1a1 n1_deg xr_n1a_mid vss sky130_fd_pr__res_high_po w=2.85 l=26
xr_n1a2 xr_n1a_mid n1_deg2 vss sky130_fd_pr__res_high_po w=2.85 l=26
xr_n1b1 n1_deg2 xr_n1b_mid vss sky130_fd_pr__res_high_po w=2.85 l=26
xr_n1b2 xr_n1b_mid n1_deg3 vss sky130_fd_pr__res_high_po w=2.85 l=26
xr_n1c1 n1_deg3 xr_n1c_mid vss sky130_fd_pr__res_high_po w=2.85 l=26
xr_n1c2 xr_n1c_mid vss vss sky130_fd_pr__res_high_po w=2.85 l=26

* second-stage gate replica, the first-stage CM target
xp_cp vrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* one eighth of a second-stage side's current at its density
xn_rep vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS cascode gate, from a replica of the input pair's tail
* The pair's vds is the difference of two source-gate voltages at the same current, the diode's at
* 8 times the density of a cascode finger and the cascode's own, so it is a multiple of the
* cascode's overdrive at every corner and bias current, and the cascode keeps the rest of the room.
* 8 puts both about 70 mV over vdsat at fs_hot, where the room is least.
* 10 uA from a tail unit and its cascode, 5 uA to the pair replica and 5 uA to the diode
xp_rt rt_mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
xp_rtc tail_r vbpc rt_mid vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* pair, cascode and second-stage replicas at a fifth of one side's 25 uA, wells as in the core
xp_pr drain_r vcmi tail_r vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp_cr first_r vcp drain_r drain_r sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xn_sr first_r first_r vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the diode, in a well on its source like the cascodes
xp_vcp vcp vcp tail_r tail_r sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* half the input diode
xn_cp vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
cw_vcmi vcmi vss 5f
.ends bias
