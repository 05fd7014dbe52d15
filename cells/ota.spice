* Two-stage fully differential OTA with its two switched-capacitor CMFB loops and offset trim
* The core and the CMFB networks are leaf cells of their own (ota_core, ota_cmfb), so that the
* loop bench can break each CM loop at its control node (cmo, cm1) and each can be drawn.
.subckt ota inp inn outp outn ck1 ck1_b ck2 ck2_b refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd vss
xcore inp inn outp outn o1p o1n cmo cm1 dp dn vbt vbpc vbnc vcp vdd vss ota_core
xcmfb outp outn o1p o1n cmo cm1 ck1 ck1_b ck2 ck2_b refc vbp vbn1 vrep vdd vss ota_cmfb
xtrim dp dn vbt vbpc ladder_top ladder_bottom trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ vdd vss trim

* parent wires, from the floorplan
xwires cm1 cmo dn dp inn inp o1n o1p outn outp vbnc vbpc vbt vcp vss ota_wires
.ends ota

* estimated wire loads, written by layout/floorplan.py
* met3 at 0.4 um: ground from area and fringe, coupling only between neighbouring wires
.subckt ota_wires cm1 cmo dn dp inn inp o1n o1p outn outp vbnc vbpc vbt vcp vss
cw_cm1 cm1 vss 0.348f $ 4.0 um
cw_cmo cmo vss 0.695f $ 8.0 um
cw_dn dn vss 6.520f $ 75.0 um
cw_dp dp vss 3.912f $ 45.0 um
cw_inn inn vss 0.956f $ 11.0 um
cw_inp inp vss 0.956f $ 11.0 um
cw_o1n o1n vss 0.348f $ 4.0 um
cw_o1p o1p vss 0.348f $ 4.0 um
cw_outn outn vss 0.348f $ 4.0 um
cw_outp outp vss 0.348f $ 4.0 um
cw_vbnc vbnc vss 0.956f $ 11.0 um
cw_vbpc vbpc vss 6.346f $ 73.0 um
cw_vbt vbt vss 5.737f $ 66.0 um
cw_vcp vcp vss 1.912f $ 22.0 um
cc_cm1_o1n cm1 o1n 0.0592f
cc_cm1_o1p cm1 o1p 0.0592f
cc_cmo_o1n cmo o1n 0.0592f
cc_cmo_o1p cmo o1p 0.0592f
cc_cmo_outn cmo outn 0.0740f
cc_cmo_outp cmo outp 0.0740f
cc_dn_inn dn inn 0.1973f
cc_dn_vcp dn vcp 0.1973f
cc_dn_vss dn vss 4.5140f
cc_dp_inp dp inp 0.0493f
cc_dp_vcp dp vcp 0.0493f
cc_dp_vss dp vss 3.1820f
cc_inn_vbpc inn vbpc 0.1480f
cc_inp_vbpc inp vbpc 0.1480f
cc_vbnc_vbt vbnc vbt 0.1973f
cc_vbpc_vbt vbpc vbt 0.1973f
cc_vbpc_vss vbpc vss 8.8060f
cc_vbt_vss vbt vss 7.4740f
.ends ota_wires
