* Output common mode with the outputs held at +-0.45 V differential
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice

vdd vdd 0 {vdd}
vrefp refp_s 0 1.35
rrefp refp_s refp 10
crefp refp 0 1n
vrefc refc_s 0 0.9
rrefc refc_s refc 10
crefc refc 0 1n
vrefn refn_s 0 0.45
rrefn refn_s refn 10
crefn refn 0 1n
vltop ltop_s 0 1.35
rltop ltop_s ladder_top 10
cltop ladder_top 0 1n
vlbot lbot_s 0 0.45
rlbot lbot_s ladder_bottom 10
clbot ladder_bottom 0 1n
* +-0.1125 V differential in, so +-0.45 V out at code 0
vinp in_hi 0 0.95625
vinn in_lo 0 0.84375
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

* outputs at +0.45 V differential
rinp_h in_hi inp_h 50
rinn_h in_lo inn_h 50
xmdac_h inp_h inn_h top_p_h top_n_h outp_h outn_h refp refc refn ladder_top ladder_bottom vcmi_h ck1 ck1_b ck1a ck2 ck2_b
+ sel_off sel_off_b sel_off sel_off_b mid mid_b sel_off sel_off_b sel_off sel_off_b mid mid_b
+ sel_off sel_off_b sel_off sel_off_b mid mid_b vdd 0 mdac
xload_p_h outp_h load_p_h high low vdd 0 tgate
xload_n_h outn_h load_n_h high low vdd 0 tgate
xcl_p_h load_p_h 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n_h load_n_h 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xota_h top_n_h top_p_h outp_h outn_h ck1 ck1_b ck2 ck2_b refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 ota

* outputs at -0.45 V differential
rinp_l in_lo inp_l 50
rinn_l in_hi inn_l 50
xmdac_l inp_l inn_l top_p_l top_n_l outp_l outn_l refp refc refn ladder_top ladder_bottom vcmi_l ck1 ck1_b ck1a ck2 ck2_b
+ sel_off sel_off_b sel_off sel_off_b mid mid_b sel_off sel_off_b sel_off sel_off_b mid mid_b
+ sel_off sel_off_b sel_off sel_off_b mid mid_b vdd 0 mdac
xload_p_l outp_l load_p_l high low vdd 0 tgate
xload_n_l outn_l load_n_l high low vdd 0 tgate
xcl_p_l load_p_l 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n_l load_n_l 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xota_l top_n_l top_p_l outp_l outn_l ck1 ck1_b ck2 ck2_b refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 ota

.control
tran 2n 10u
let cm_h = -10
let cm_l = -10
let diff_h = -10
let diff_l = 10
let common_h = (v(outp_h) + v(outn_h))/2
let common_l = (v(outp_l) + v(outn_l))/2
let differential_h = v(outp_h) - v(outn_h)
let differential_l = v(outp_l) - v(outn_l)
let before_h = -10
let before_l = -10
meas tran cm_h find common_h at=9989n
meas tran cm_l find common_l at=9989n
meas tran before_h find common_h at=8989n
meas tran before_l find common_l at=8989n
meas tran diff_h find differential_h at=9989n
meas tran diff_l find differential_l at=9989n

* The loop starts from an operating point far from 0.9 V and takes most of the ten cycles, so
* a common mode still moving by 1 mV a cycle at the end is no reading.
let drift_h = 1000*abs(cm_h - before_h)
let drift_l = 1000*abs(cm_l - before_l)
echo "drift_plus_mv = $&drift_h"
echo "drift_minus_mv = $&drift_l"
let measured = 1
if cm_h < 0 | cm_l < 0 | diff_h < 0.4 | diff_l > -0.4
  echo "note: the outputs at the end of the tenth phase 2 were not measured at +-0.45 V"
  let measured = 0
end
if drift_h > 1 | drift_l > 1
  echo "note: the common mode was still settling at the end of the tenth phase 2"
  let measured = 0
end
if measured > 0
  let error_h = 1000*abs(cm_h - 0.9)
  let error_l = 1000*abs(cm_l - 0.9)
  echo "differential_plus_v = $&diff_h"
  echo "differential_minus_v = $&diff_l"
  echo "error_mv = $&error_h"
  echo "error_mv = $&error_l"
end
.endc
.end
