* Two-stage fully differential OTA with its two switched-capacitor CMFB loops and offset trim
* The core and the CMFB networks are leaf cells of their own (ota_core, ota_cmfb), so that the
* loop bench can break each CM loop at its control node (cmo, cm1) and each can be drawn.
.subckt ota inp inn outp outn ck1 ck1_b ck2 ck2_b refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd vss
xcore inp inn outp outn o1p o1n cmo cm1 dp dn vbt vbpc vbnc vcp vdd vss ota_core
xcmfb outp outn o1p o1n cmo cm1 ck1 ck1_b ck2 ck2_b refc vbp vbn1 vrep vdd vss ota_cmfb
xtrim dp dn vbt vbpc ladder_top ladder_bottom trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ vdd vss trim
.ends ota
