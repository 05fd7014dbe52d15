* Phase buffers and complements
.subckt clocks phi1 phi1a phi2 phi2a ck1 ck1_b ck1a ck1a_b ck1a_hold_b ck2 ck2_b ck2a ck2a_b vdd vss
* Kit cells are built from 1 um fingers, and every finger costs simulation time whether it
* switches or not, so each driver is the smallest that keeps edges under 1 ns at ss. Each
* clock of a pair has its own driver, so a slow edge on one does not delay the other.

* ck1: sampling switches, about 0.5 pF on ck1_b
xck1_b phi1 vss vss vdd vdd ck1_b sky130_fd_sc_hd__inv_4
xck1_pre phi1 vss vss vdd vdd ck1_pre sky130_fd_sc_hd__inv_1
xck1 ck1_pre vss vss vdd vdd ck1 sky130_fd_sc_hd__clkinv_2

* ck1a: top-plate and hold nfets on ck1a, hold pfets on ck1a_hold_b, comparator strobes on ck1a_b
* The hold pfets must turn off after the top plates open, because their channel charge lands
* on the input while the sampling capacitors still take it, and before the strobe, with both
* hold gates within 0.1 V of the rails. ck1a_hold_b is therefore taken off ck1a, and ck1a_b
* is five stages from phi1a with a capacitor on the third.
xck1a_pre phi1a vss vss vdd vdd ck1a_pre sky130_fd_sc_hd__inv_1
xck1a ck1a_pre vss vss vdd vdd ck1a sky130_fd_sc_hd__inv_2
* clkinv_2 for the rising edge into the two 16 um hold pfets
xck1a_hold_b ck1a vss vss vdd vdd ck1a_hold_b sky130_fd_sc_hd__clkinv_2
xck1a_b_pre ck1a_pre vss vss vdd vdd ck1a_b_pre sky130_fd_sc_hd__inv_1
xck1a_b_delay1 ck1a_b_pre vss vss vdd vdd ck1a_b_delay1 sky130_fd_sc_hd__inv_1
* 8x8 um, about 130 fF on the weak rising output of inv_1, for the lead at ff_hot
xc_ck1a_b_delay ck1a_b_delay1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xck1a_b_delay2 ck1a_b_delay1 vss vss vdd vdd ck1a_b_delay2 sky130_fd_sc_hd__inv_1
xck1a_b ck1a_b_delay2 vss vss vdd vdd ck1a_b sky130_fd_sc_hd__clkinv_2

* ck2: flip, output short and CMFB switches, daclogic
xck2_b phi2 vss vss vdd vdd ck2_b sky130_fd_sc_hd__inv_2
xck2_pre phi2 vss vss vdd vdd ck2_pre sky130_fd_sc_hd__inv_1
xck2 ck2_pre vss vss vdd vdd ck2 sky130_fd_sc_hd__inv_2

* ck2a: next stage, its complement one stage behind
xck2a_pre phi2a vss vss vdd vdd ck2a_pre sky130_fd_sc_hd__inv_1
xck2a ck2a_pre vss vss vdd vdd ck2a sky130_fd_sc_hd__inv_2
xck2a_b_pre ck2a_pre vss vss vdd vdd ck2a_b_pre sky130_fd_sc_hd__inv_1
xck2a_b ck2a_b_pre vss vss vdd vdd ck2a_b sky130_fd_sc_hd__clkinv_2

* estimated wire load, clock routes across the capacitor array
cw_ck1 ck1 vss 10f
cw_ck1_b ck1_b vss 10f
cw_ck1a ck1a vss 10f
cw_ck1a_b ck1a_b vss 10f
cw_ck1a_hold_b ck1a_hold_b vss 10f
cw_ck2 ck2 vss 10f
cw_ck2_b ck2_b vss 10f
cw_ck2a ck2a vss 5f
cw_ck2a_b ck2a_b vss 5f
.ends clocks
