* Supply, references, clocks, bias and trim code of the common-mode benches

vdd vdd 0 {vdd}
.include $ROOT/benches/references.spice
iref vdd ibias 10u

vhigh high 0 {vdd}
vlow low 0 0
rsel_off low sel_off 50
rsel_offb high sel_off_b 50

vck1 ck1_s 0 pulse({vdd} 0 490n 1n 1n 509n 1000n)
vck1b ck1b_s 0 pulse(0 {vdd} 490n 1n 1n 509n 1000n)
vck1a ck1a_s 0 pulse({vdd} 0 485n 1n 1n 514n 1000n)
vck2 ck2_s 0 pulse(0 {vdd} 500n 1n 1n 489n 1000n)
vck2b ck2b_s 0 pulse({vdd} 0 500n 1n 1n 489n 1000n)
vmid mid_s 0 pulse(0 {vdd} 502n 1n 1n 487n 1000n)
vmidb midb_s 0 pulse({vdd} 0 502n 1n 1n 487n 1000n)
rck1 ck1_s ck1 50
rck1b ck1b_s ck1_b 50
rck1a ck1a_s ck1a 50
rck2 ck2_s ck2 50
rck2b ck2b_s ck2_b 50
rmid mid_s mid 50
rmidb midb_s mid_b 50

xbias ibias vcmi_h vbt vbp vbpc vbnc vcp vbn1 vrep vdd 0 bias

* offset trim at mid-code
rtrim0 low trim0 50
rtrim1 low trim1 50
rtrim2 low trim2 50
rtrim3 low trim3 50
rtrim4 low trim4 50
rtrim5 low trim5 50
rtrim6 low trim6 50
rtrim7 low trim7 50
rtrim8 high trim8 50
