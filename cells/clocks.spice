* Phase buffers and complements
.subckt clocks phi1 phi1a phi2 phi2a ck1 ck1_b ck1a ck1a_b ck2 ck2_b ck2a ck2a_b vdd vss
* Kit cells are built from 1 um fingers, and every finger costs simulation time whether it
* switches or not, so each driver is the smallest that keeps edges under 1 ns at ss. Each
* clock of a pair has its own driver, so a slow edge on one does not delay the other.

* ck1: sampling switches, about 0.5 pF on ck1_b
xck1_b phi1 vss vss vdd vdd ck1_b sky130_fd_sc_hd__inv_4
xck1_pre phi1 vss vss vdd vdd ck1_pre sky130_fd_sc_hd__inv_1
xck1 ck1_pre vss vss vdd vdd ck1 sky130_fd_sc_hd__clkinv_2

* ck1a: top-plate nfets on ck1a, comparator strobes on ck1a_b
* ck1a_b takes one more stage than ck1a so that the comparators strobe after the top
* plates open.
xck1a_pre phi1a vss vss vdd vdd ck1a_pre sky130_fd_sc_hd__inv_1
xck1a ck1a_pre vss vss vdd vdd ck1a sky130_fd_sc_hd__inv_2
xck1a_b_pre ck1a_pre vss vss vdd vdd ck1a_b_pre sky130_fd_sc_hd__inv_1
xck1a_b ck1a_b_pre vss vss vdd vdd ck1a_b sky130_fd_sc_hd__clkinv_2

* ck2: flip, output short and CMFB switches, daclogic
xck2_b phi2 vss vss vdd vdd ck2_b sky130_fd_sc_hd__inv_2
xck2_pre phi2 vss vss vdd vdd ck2_pre sky130_fd_sc_hd__inv_1
xck2 ck2_pre vss vss vdd vdd ck2 sky130_fd_sc_hd__inv_2

* ck2a: next stage, built as ck1a
xck2a_pre phi2a vss vss vdd vdd ck2a_pre sky130_fd_sc_hd__inv_1
xck2a ck2a_pre vss vss vdd vdd ck2a sky130_fd_sc_hd__inv_2
xck2a_b_pre ck2a_pre vss vss vdd vdd ck2a_b_pre sky130_fd_sc_hd__inv_1
xck2a_b ck2a_b_pre vss vss vdd vdd ck2a_b sky130_fd_sc_hd__clkinv_2

* estimated wire load, clock routes across the capacitor array
cw_ck1 ck1 vss 10f
cw_ck1_b ck1_b vss 10f
cw_ck1a ck1a vss 10f
cw_ck1a_b ck1a_b vss 10f
cw_ck2 ck2 vss 10f
cw_ck2_b ck2_b vss 10f
cw_ck2a ck2a vss 5f
cw_ck2a_b ck2a_b vss 5f
.ends clocks
