* Output common mode with the outputs held at +-0.45 V differential
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice

.include $ROOT/benches/common_mode_fixture.spice

* +-0.1125 V differential in, so +-0.45 V out at code 0
vinp in_hi 0 0.95625
vinn in_lo 0 0.84375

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
