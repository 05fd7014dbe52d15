* Patvel amplification network step for the model: the stage with its decisions set by the bench
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/subadc.spice
.options reltol=1e-4 method=gear klu

.include $ROOT/benches/stage_sources.spice

* held inputs and forced decisions
* written by benches/residue_inputs.py --step: 6 settling cycles at 0 V and code 0, then 15 held inputs with forced codes, 21 us in all
vsource_p source_p 0 pwl
+ 0n 0.90000 600n 0.90000 602n 0.90000 1600n 0.90000 1602n 0.90000 2600n 0.90000
+ 2602n 0.90000 3600n 0.90000 3602n 0.90000 4600n 0.90000 4602n 0.90000 5600n 0.90000
+ 5602n 0.90000 6600n 0.90000 6602n 1.01250 7600n 1.01250 7602n 0.78750 8600n 0.78750
+ 8602n 0.95625 9600n 0.95625 9602n 0.84375 10600n 0.84375 10602n 1.35000 11600n 1.35000
+ 11602n 0.45000 12600n 0.45000 12602n 1.23750 13600n 1.23750 13602n 0.56250 14600n 0.56250
+ 14602n 1.06875 15600n 1.06875 15602n 0.73125 16600n 0.73125 16602n 1.12500 17600n 1.12500
+ 17602n 0.90000 18600n 0.90000 18602n 0.67500 19600n 0.67500 19602n 0.90000
vsource_n source_n 0 pwl
+ 0n 0.90000 600n 0.90000 602n 0.90000 1600n 0.90000 1602n 0.90000 2600n 0.90000
+ 2602n 0.90000 3600n 0.90000 3602n 0.90000 4600n 0.90000 4602n 0.90000 5600n 0.90000
+ 5602n 0.90000 6600n 0.90000 6602n 0.78750 7600n 0.78750 7602n 1.01250 8600n 1.01250
+ 8602n 0.84375 9600n 0.84375 9602n 0.95625 10600n 0.95625 10602n 0.45000 11600n 0.45000
+ 11602n 1.35000 12600n 1.35000 12602n 0.56250 13600n 0.56250 13602n 1.23750 14600n 1.23750
+ 14602n 0.73125 15600n 0.73125 15602n 1.06875 16600n 1.06875 16602n 0.67500 17600n 0.67500
+ 17602n 0.90000 18600n 0.90000 18602n 1.12500 19600n 1.12500 19602n 0.90000
vt1_source t1_source 0 pwl
+ 0n {vdd} 1490n {vdd} 1491n {vdd} 2490n {vdd} 2491n {vdd} 3490n {vdd}
+ 3491n {vdd} 4490n {vdd} 4491n {vdd} 5490n {vdd} 5491n {vdd} 6490n {vdd}
+ 6491n {vdd} 7490n {vdd} 7491n {vdd} 8490n {vdd} 8491n {vdd} 9490n {vdd}
+ 9491n {vdd} 10490n {vdd} 10491n {vdd} 11490n {vdd} 11491n {vdd} 12490n {vdd}
+ 12491n 0 13490n 0 13491n {vdd} 14490n {vdd} 14491n 0 15490n 0
+ 15491n {vdd} 16490n {vdd} 16491n {vdd} 17490n {vdd} 17491n {vdd} 18490n {vdd}
+ 18491n {vdd} 19490n {vdd} 19491n 0 20490n 0 20491n {vdd}
vt2_source t2_source 0 pwl
+ 0n {vdd} 1490n {vdd} 1491n {vdd} 2490n {vdd} 2491n {vdd} 3490n {vdd}
+ 3491n {vdd} 4490n {vdd} 4491n {vdd} 5490n {vdd} 5491n {vdd} 6490n {vdd}
+ 6491n {vdd} 7490n {vdd} 7491n {vdd} 8490n {vdd} 8491n {vdd} 9490n {vdd}
+ 9491n {vdd} 10490n {vdd} 10491n {vdd} 11490n {vdd} 11491n {vdd} 12490n {vdd}
+ 12491n 0 13490n 0 13491n {vdd} 14490n {vdd} 14491n 0 15490n 0
+ 15491n {vdd} 16490n {vdd} 16491n {vdd} 17490n {vdd} 17491n {vdd} 18490n {vdd}
+ 18491n {vdd} 19490n {vdd} 19491n 0 20490n 0 20491n {vdd}
vt3_source t3_source 0 pwl
+ 0n {vdd} 1490n {vdd} 1491n {vdd} 2490n {vdd} 2491n {vdd} 3490n {vdd}
+ 3491n {vdd} 4490n {vdd} 4491n {vdd} 5490n {vdd} 5491n {vdd} 6490n {vdd}
+ 6491n {vdd} 7490n {vdd} 7491n {vdd} 8490n {vdd} 8491n {vdd} 9490n {vdd}
+ 9491n {vdd} 10490n {vdd} 10491n {vdd} 11490n {vdd} 11491n {vdd} 12490n {vdd}
+ 12491n 0 13490n 0 13491n {vdd} 14490n {vdd} 14491n 0 15490n 0
+ 15491n {vdd} 16490n {vdd} 16491n 0 17490n 0 17491n {vdd} 18490n {vdd}
+ 18491n {vdd} 19490n {vdd} 19491n 0 20490n 0 20491n {vdd}
vt4_source t4_source 0 pwl
+ 0n 0 1490n 0 1491n 0 2490n 0 2491n 0 3490n 0
+ 3491n 0 4490n 0 4491n 0 5490n 0 5491n 0 6490n 0
+ 6491n 0 7490n 0 7491n 0 8490n 0 8491n 0 9490n 0
+ 9491n 0 10490n 0 10491n 0 11490n 0 11491n {vdd} 12490n {vdd}
+ 12491n 0 13490n 0 13491n {vdd} 14490n {vdd} 14491n 0 15490n 0
+ 15491n {vdd} 16490n {vdd} 16491n 0 17490n 0 17491n {vdd} 18490n {vdd}
+ 18491n 0 19490n 0 19491n 0 20490n 0 20491n 0
vt5_source t5_source 0 pwl
+ 0n 0 1490n 0 1491n 0 2490n 0 2491n 0 3490n 0
+ 3491n 0 4490n 0 4491n 0 5490n 0 5491n 0 6490n 0
+ 6491n 0 7490n 0 7491n 0 8490n 0 8491n 0 9490n 0
+ 9491n 0 10490n 0 10491n 0 11490n 0 11491n {vdd} 12490n {vdd}
+ 12491n 0 13490n 0 13491n {vdd} 14490n {vdd} 14491n 0 15490n 0
+ 15491n 0 16490n 0 16491n 0 17490n 0 17491n {vdd} 18490n {vdd}
+ 18491n 0 19490n 0 19491n 0 20490n 0 20491n 0
vt6_source t6_source 0 pwl
+ 0n 0 1490n 0 1491n 0 2490n 0 2491n 0 3490n 0
+ 3491n 0 4490n 0 4491n 0 5490n 0 5491n 0 6490n 0
+ 6491n 0 7490n 0 7491n 0 8490n 0 8491n 0 9490n 0
+ 9491n 0 10490n 0 10491n 0 11490n 0 11491n {vdd} 12490n {vdd}
+ 12491n 0 13490n 0 13491n {vdd} 14490n {vdd} 14491n 0 15490n 0
+ 15491n 0 16490n 0 16491n 0 17490n 0 17491n {vdd} 18490n {vdd}
+ 18491n 0 19490n 0 19491n 0 20490n 0 20491n 0
* next stage's code from the ideal residues
vnext_up next_up 0 pwl
+ 0n 0 7995n 0 7996n {vdd} 8995n {vdd} 8996n 0 9995n 0
+ 9996n {vdd} 10995n {vdd} 10996n 0 11995n 0 11996n {vdd} 12995n {vdd}
+ 12996n 0 15995n 0 15996n {vdd} 16995n {vdd} 16996n 0 19995n 0
+ 19996n {vdd} 21000n {vdd}
vnext_up_b next_up_b 0 pwl
+ 0n {vdd} 7995n {vdd} 7996n 0 8995n 0 8996n {vdd} 9995n {vdd}
+ 9996n 0 10995n 0 10996n {vdd} 11995n {vdd} 11996n 0 12995n 0
+ 12996n {vdd} 15995n {vdd} 15996n 0 16995n 0 16996n {vdd} 19995n {vdd}
+ 19996n 0 21000n 0
vnext_mid next_mid 0 pwl
+ 0n {vdd} 7995n {vdd} 7996n 0 13995n 0 13996n {vdd} 15995n {vdd}
+ 15996n 0 18995n 0 18996n {vdd} 19995n {vdd} 19996n 0 21000n 0
vnext_mid_b next_mid_b 0 pwl
+ 0n 0 7995n 0 7996n {vdd} 13995n {vdd} 13996n 0 15995n 0
+ 15996n {vdd} 18995n {vdd} 18996n 0 19995n 0 19996n {vdd} 21000n {vdd}
vnext_down next_down 0 pwl
+ 0n 0 8995n 0 8996n {vdd} 9995n {vdd} 9996n 0 10995n 0
+ 10996n {vdd} 11995n {vdd} 11996n 0 12995n 0 12996n {vdd} 13995n {vdd}
+ 13996n 0 16995n 0 16996n {vdd} 18995n {vdd} 18996n 0 21000n 0
vnext_down_b next_down_b 0 pwl
+ 0n {vdd} 8995n {vdd} 8996n 0 9995n 0 9996n {vdd} 10995n {vdd}
+ 10996n 0 11995n 0 11996n {vdd} 12995n {vdd} 12996n 0 13995n 0
+ 13996n {vdd} 16995n {vdd} 16996n 0 18995n 0 18996n {vdd} 21000n {vdd}
rdrive_p source_p inp 100
rdrive_n source_n inn 100

* The stage as in cells/patvel.spice, except that the DAC logic takes its code from
* the bench through 50 ohm, as from the latches; the sub-ADC still loads the input.
rt1 t1_source t1 50
rt2 t2_source t2 50
rt3 t3_source t3 50
rt4 t4_source t4 50
rt5 t5_source t5 50
rt6 t6_source t6 50
xclocks phi1 phi1a phi2 phi2a ck1 ck1_b ck1a ck1a_b ck1a_hold_b ck2 ck2_b ck2a ck2a_b vdd 0 clocks
xsubadc inp inn ladder_top ladder_bottom ck1a ck1a_b ck1a_hold_b ck2 ck2_b free1 free2 free3 free4 free5 free6 vdd 0 subadc
cfree1 free1 0 20f
cfree2 free2 0 20f
cfree3 free3 0 20f
cfree4 free4 0 20f
cfree5 free5 0 20f
cfree6 free6 0 20f
xdaclogic t1 t2 t3 t4 t5 t6 ck2 up1 up1_b dn1 dn1_b mid1 mid1_b up2 up2_b dn2 dn2_b mid2 mid2_b
+ up3 up3_b dn3 dn3_b mid3 mid3_b vdd 0 daclogic
xmdac inp inn top_p top_n outp outn refp refc refn ladder_top ladder_bottom vcmi ck1 ck1_b ck1a ck2 ck2_b
+ up1 up1_b dn1 dn1_b mid1 mid1_b up2 up2_b dn2 dn2_b mid2 mid2_b up3 up3_b dn3 dn3_b mid3 mid3_b vdd 0 mdac
xbias ibias vcmi vbt vbp vbpc vbnc vcp vbn1 vrep vdd 0 bias
xota top_n top_p outp outn ck1 ck1_b ck2 ck2_b refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 ota

.save v(vdd) v(phi1a) v(phi2a) v(source_p) v(source_n) v(refp_source) v(refn_source) v(outp) v(outn)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.control
set forced_decisions
.include $ROOT/benches/trim_search.spice
tran 0.5n 21u 0 2n
write step.raw v(vdd) v(phi1a) v(phi2a) v(source_p) v(source_n) v(refp_source) v(refn_source) v(outp) v(outn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
