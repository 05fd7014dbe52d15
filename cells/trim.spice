* OTA offset trim: a small copy of the input pair whose drains join the first stage at dp and dn
* The pair sees a voltage from a 9-bit DAC on the ladder pins, so its weight at the input is the
* ratio of two gm that track over temperature, and the supply does not move it.
.subckt trim dp dn vbt vbpc ladder_top ladder_bottom trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ vdd vss

* tail, about 6.3 uA
* three quarters of one tail finger, and so 1/8 of the tail current; same L and vds as the fingers
xp_tail aux_mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58
xp_tailc aux_tail vbpc aux_mid vdd sky130_fd_pr__pfet_01v8 w=18.75 l=1 ad=5.44 as=5.44 pd=38.08 ps=38.08

* auxiliary pair
* the input pair's device, L and current density at 1/8 of its width, so gm is 1/8 of the
* pair's at every corner; well on vdd as the pair's is. Its noise power is 1/8 of the pair's
* too, so its rms at the input is the pair's over the square root of 8.
* The weight and the gate swing share the range. A 1/6 pair at +-64 mV was more linear but
* cost 1.4 dB of gain at fs_hot, through its drain conductance and current at dp and dn. A
* 1/12 pair at +-130 mV compressed, with its end steps half those at mid-code.
xp_auxp dp trim_p aux_tail vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1 ad=3.63 as=3.63 pd=25.58 ps=25.58
xp_auxn dn trim_n aux_tail vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1 ad=3.63 as=3.63 pd=25.58 ps=25.58

* top two bits thermometer-coded, so the largest steps cannot reverse
xtherm1 trim7 trim8 vss vss vdd vdd therm1 sky130_fd_sc_hd__or2_1
xtherm3 trim7 trim8 vss vss vdd vdd therm3 sky130_fd_sc_hd__and2_1

* leg drivers
* Each leg is pulled to ladder_top or ladder_bottom, never to vdd, so the trim voltage is a
* fraction of the 0.9 V ladder span. The PMOS wells sit on ladder_top against body effect.
xp_b0 leg0 trim0 ladder_top ladder_top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_b0 leg0 trim0 ladder_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_b1 leg1 trim1 ladder_top ladder_top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_b1 leg1 trim1 ladder_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_b2 leg2 trim2 ladder_top ladder_top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_b2 leg2 trim2 ladder_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_b3 leg3 trim3 ladder_top ladder_top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_b3 leg3 trim3 ladder_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_b4 leg4 trim4 ladder_top ladder_top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_b4 leg4 trim4 ladder_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_b5 leg5 trim5 ladder_top ladder_top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_b5 leg5 trim5 ladder_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_b6 leg6 trim6 ladder_top ladder_top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_b6 leg6 trim6 ladder_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* thermometer legs are 1R rather than 2R, so their drivers are twice as wide and add the same
* fraction of a leg
xp_t1 leg_t1 therm1 ladder_top ladder_top sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_t1 leg_t1 therm1 ladder_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t2 leg_t2 trim8 ladder_top ladder_top sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_t2 leg_t2 trim8 ladder_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t3 leg_t3 therm3 ladder_top ladder_top sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_t3 leg_t3 therm3 ladder_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R-2R ladder for the low seven bits, 400 kohm units
* 0.17 % sigma a unit, well inside the 0.8 % that keeps the 7-bit part monotonic; 2R is two
* units in series so that heads match. Thevenin R at trim_p, like one thermometer leg.
xr_end0 ladder_bottom end0 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_end1 end0 node0 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b0a leg0 b0 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b0b b0 node0 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_s0 node0 node1 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b1a leg1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b1b b1 node1 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_s1 node1 node2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b2a leg2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b2b b2 node2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_s2 node2 node3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b3a leg3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b3b b3 node3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_s3 node3 node4 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b4a leg4 b4 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b4b b4 node4 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_s4 node4 node5 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b5a leg5 b5 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b5b b5 node5 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_s5 node5 trim_p vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b6a leg6 b6 vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_b6b b6 trim_p vss sky130_fd_pr__res_high_po w=0.35 l=400

* thermometer legs, one unit each
xr_t1 leg_t1 trim_p vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_t2 leg_t2 trim_p vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_t3 leg_t3 trim_p vss sky130_fd_pr__res_high_po w=0.35 l=400

* attenuation to 1/5 around vcmi
* With the DAC's 100 kohm, 300 kohm to ladder_top and 27.3 kohm to ladder_bottom put trim_p at
* 0.6 V at mid-code and swing it by 1/5 of the 0.9 V span: +-90 mV, about +-10 mV at the input
* in 0.04 mV steps. Steps at the ends are about 30 % smaller than at mid-code.
* l = 26.5 for 27.3 kohm, because the heads add 0.9 kohm. Every 0.3 um here moves mid-code
* by 0.15 mV at the input.
xr_up ladder_top trim_p vss sky130_fd_pr__res_high_po w=0.35 l=300
xr_down trim_p ladder_bottom vss sky130_fd_pr__res_high_po w=0.35 l=26.5

* fixed gate at vcmi, 1 to 5 like the vcmi divider
xr_ref_down trim_n ladder_bottom vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_ref_up ladder_top trim_n vss sky130_fd_pr__res_high_po w=0.35 l=2000

* gate decoupling
* 2 pF each: the DAC and divider noise is then kT/C on the gates, 70 uV across both at 85 C
* and about 9 uV at the input after the 1/8 weight. 40 ns on trim_p, so a new code settles within a cycle.
xc_p trim_p vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_n trim_n vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* estimated wire loads
cw_dp dp vss 2f
cw_dn dn vss 2f
cw_aux_tail aux_tail vss 1f
cw_trim_p trim_p vss 2f
cw_trim_n trim_n vss 2f
.ends trim
