* The cells of bench loop
* ota_core
.subckt ota_core inp inn outp outn o1p o1n cmo cm1 dp dn vbt vbpc vbnc vcp vdd vss
.ends
* ota_cmfb
.subckt ota_cmfb outp outn o1p o1n cmo cm1 ck1 ck1_b ck2 ck2_b refc vbp vbn1 vrep vdd vss
.ends
