* Supply, references, bias and phase-2 switch levels of the OTA's operating-point benches

* supply, references and bias current
vdd vdd 0 {vdd}
.include $ROOT/benches/references.spice
vvcmi vcmi_s 0 0.6
rvcmi vcmi_s vcmi 10
cvcmi vcmi 0 1n
iref vdd ibias 10u
xbias ibias vcmi vbt vbp vbpc vbnc vcp vbn1 vrep vdd 0 bias

* CMFB switches and first-stage reset held in phase 2
vhigh high 0 {vdd}
vlow low 0 0
rck1 low ck1 50
rck1b high ck1_b 50
rck2 high ck2 50
rck2b low ck2_b 50
