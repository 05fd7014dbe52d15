* Output common mode from the rails, ten clock cycles
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice

.include $ROOT/benches/common_mode_fixture.spice

vin in_s 0 0.9

* outputs start at vdd
rinp_h in_s inp_h 50
rinn_h in_s inn_h 50
xmdac_h inp_h inn_h top_p_h top_n_h outp_h outn_h refp refc refn ladder_top ladder_bottom vcmi_h ck1 ck1_b ck1a ck2 ck2_b
+ sel_off sel_off_b sel_off sel_off_b mid mid_b sel_off sel_off_b sel_off sel_off_b mid mid_b
+ sel_off sel_off_b sel_off sel_off_b mid mid_b vdd 0 mdac
xload_p_h outp_h load_p_h high low vdd 0 tgate
xload_n_h outn_h load_n_h high low vdd 0 tgate
xcl_p_h load_p_h 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n_h load_n_h 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xota_h top_n_h top_p_h outp_h outn_h ck1 ck1_b ck2 ck2_b refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 ota

* outputs start at vss
rinp_l in_s inp_l 50
rinn_l in_s inn_l 50
xmdac_l inp_l inn_l top_p_l top_n_l outp_l outn_l refp refc refn ladder_top ladder_bottom vcmi_l ck1 ck1_b ck1a ck2 ck2_b
+ sel_off sel_off_b sel_off sel_off_b mid mid_b sel_off sel_off_b sel_off sel_off_b mid mid_b
+ sel_off sel_off_b sel_off sel_off_b mid mid_b vdd 0 mdac
xload_p_l outp_l load_p_l high low vdd 0 tgate
xload_n_l outn_l load_n_l high low vdd 0 tgate
xcl_p_l load_p_l 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n_l load_n_l 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xota_l top_n_l top_p_l outp_l outn_l ck1 ck1_b ck2 ck2_b refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 ota

* held at the rails for the operating point, released at t = 0
.ic v(outp_h)={vdd} v(outn_h)={vdd} v(outp_l)=0 v(outn_l)=0

.control
tran 2n 10u
let cm_h = -10
let cm_l = -10
let common_h = (v(outp_h) + v(outn_h))/2
let common_l = (v(outp_l) + v(outn_l))/2
meas tran cm_h find common_h at=9989n
meas tran cm_l find common_l at=9989n
let start_h = (v(outp_h)[0] + v(outn_h)[0])/2
let start_l = (v(outp_l)[0] + v(outn_l)[0])/2
echo "start_from_vdd_v = $&start_h"
echo "start_from_vss_v = $&start_l"
if cm_h < 0 | cm_l < 0
  echo "note: the common mode at the end of the tenth phase 2 was not measured"
else
  let error_h = 1000*abs(cm_h - 0.9)
  let error_l = 1000*abs(cm_l - 0.9)
  echo "error_mv = $&error_h"
  echo "error_mv = $&error_l"
end
.endc
.end
