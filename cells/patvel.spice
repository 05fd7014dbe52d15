* Patvel first stage: 2.5-bit MDAC, sub-ADC, DAC logic, clocks and bias
.subckt patvel inp inn outp outn refp refc refn ladder_top ladder_bottom ibias phi1 phi1a phi2 phi2a
+ t1 t2 t3 t4 t5 t6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd vss

* supply decoupling
xdecap vdd vss decap

* phase buffers
xclocks phi1 phi1a phi2 phi2a ck1 ck1_b ck1a ck1a_b ck1a_hold_b ck2 ck2_b ck2a ck2a_b vdd vss clocks

* sub-ADC, strobed as phi1a falls, its hold reset in phase 2
xsubadc inp inn ladder_top ladder_bottom ck1a ck1a_b ck1a_hold_b ck2 ck2_b t1 t2 t3 t4 t5 t6 vdd vss subadc

* DAC selects
xdaclogic t1 t2 t3 t4 t5 t6 ck2 up1 up1_b dn1 dn1_b mid1 mid1_b up2 up2_b dn2 dn2_b mid2 mid2_b
+ up3 up3_b dn3 dn3_b mid3 mid3_b vdd vss daclogic

* switched-capacitor network
xmdac inp inn top_p top_n outp outn refp refc refn ladder_top ladder_bottom vcmi ck1 ck1_b ck1a ck2 ck2_b
+ up1 up1_b dn1 dn1_b mid1 mid1_b up2 up2_b dn2 dn2_b mid2 mid2_b up3 up3_b dn3 dn3_b mid3 mid3_b vdd vss mdac

* amplifier and its bias
* top_p samples inp, so it goes to the input whose rise lowers outp
xbias ibias vcmi vbt vbp vbpc vbnc vcp vbn1 vrep vdd vss bias
xota top_n top_p outp outn ck1 ck1_b ck2 ck2_b refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd vss ota
.ends patvel
