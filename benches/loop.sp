* Loop gain and phase margins of the OTA in the amplification network
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice

* supply, references and bias current
vdd vdd 0 {vdd}
.include $ROOT/benches/references.spice
vin in_s 0 0.9
iref vdd ibias 10u
xbias ibias vcmi vbt vbp vbpc vbnc vcp vbn1 vrep vdd 0 bias

* static phase-2 controls, D = 0
vhigh high 0 {vdd}
vlow low 0 0
rck1 low ck1 50
rck1b high ck1_b 50
rck1a low ck1a 50
rck2 high ck2 50
rck2b low ck2_b 50
rsel_off low sel_off 50
rsel_offb high sel_off_b 50
rsel_on high sel_on 50
rsel_onb low sel_on_b 50
rck1_cmfb low ck1_cmfb 50
rck1b_cmfb high ck1_b_cmfb 50
rck2_cmfb high ck2_cmfb 50
rck2b_cmfb low ck2_b_cmfb 50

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

* network held in phase 2
rinp in_s inp 50
rinn in_s inn 50
xmdac inp inn top_p top_n outp outn refp refc refn ladder_top ladder_bottom vcmi ck1 ck1_b ck1a ck2 ck2_b
+ sel_off sel_off_b sel_off sel_off_b sel_on sel_on_b sel_off sel_off_b sel_off sel_off_b sel_on sel_on_b
+ sel_off sel_off_b sel_off sel_off_b sel_on sel_on_b vdd 0 mdac
xload_p outp load_p high low vdd 0 tgate
xload_n outn load_n high low vdd 0 tgate
xcl_p load_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n load_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* OTA as its two halves, so each CM loop can be broken at its control node
xcore ota_inp ota_inn outp outn o1p o1n cmo_gate cm1_gate dp dn vbt vbpc vbnc vcp vdd 0 ota_core
xcmfb outp outn o1p o1n cmo cm1 ck1_cmfb ck1_b_cmfb ck2_cmfb ck2_b_cmfb refc vbp vbn1 vrep vdd 0 ota_cmfb
xtrim dp dn vbt vbpc ladder_top ladder_bottom trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 trim
xwires cm1 cmo dn dp ota_inn ota_inp o1n o1p outn outp vbnc vbpc vbt vcp 0 ota_wires

* loop breaks: series source toward the OTA, current into the network side
vbrk_p top_p ota_inn dc 0 ac 0
ibrk_p 0 top_p dc 0 ac 0
vbrk_n top_n ota_inp dc 0 ac 0
ibrk_n 0 top_n dc 0 ac 0
vbrk_o cmo cmo_gate dc 0 ac 0
ibrk_o 0 cmo dc 0 ac 0
vbrk_1 cm1 cm1_gate dc 0 ac 0
ibrk_1 0 cm1 dc 0 ac 0

* DC paths of the floating nodes
* The controlled sources close each DC loop as the switched capacitors do, and the 1 GH chokes
* keep them out of the loop above a few hertz. A fixed level here would leave the OTA open at DC.
btop_p top_p_dc 0 v = v(ladder_bottom) + (v(ladder_top) - v(ladder_bottom))/6 + 0.22*(v(outp) - v(refc))
btop_n top_n_dc 0 v = v(ladder_bottom) + (v(ladder_top) - v(ladder_bottom))/6 + 0.22*(v(outn) - v(refc))
bcmo cmo_dc 0 v = (v(outp) + v(outn))/2 + v(vbp) - v(refc)
bcm1 cm1_dc 0 v = (v(o1p) + v(o1n))/2 + v(vbn1) - v(vrep)
ltop_p top_p_dc top_p 1G
ltop_n top_n_dc top_n 1G
lcmo cmo_dc cmo 1G
lcm1 cm1_dc cm1 1G

* switched copy with real clocks for the end-of-phase-2 levels
vck1 ck1_t_s 0 pulse({vdd} 0 490n 1n 1n 509n 1000n)
vck1b ck1b_t_s 0 pulse(0 {vdd} 490n 1n 1n 509n 1000n)
vck1a ck1a_t_s 0 pulse({vdd} 0 485n 1n 1n 514n 1000n)
vck2 ck2_t_s 0 pulse(0 {vdd} 500n 1n 1n 489n 1000n)
vck2b ck2b_t_s 0 pulse({vdd} 0 500n 1n 1n 489n 1000n)
vmid mid_t_s 0 pulse(0 {vdd} 502n 1n 1n 487n 1000n)
vmidb midb_t_s 0 pulse({vdd} 0 502n 1n 1n 487n 1000n)
rck1_t ck1_t_s ck1_t 50
rck1b_t ck1b_t_s ck1_b_t 50
rck1a_t ck1a_t_s ck1a_t 50
rck2_t ck2_t_s ck2_t 50
rck2b_t ck2b_t_s ck2_b_t 50
rmid_t mid_t_s mid_t 50
rmidb_t midb_t_s mid_b_t 50
rinp_t in_s inp_t 50
rinn_t in_s inn_t 50
xmdac_t inp_t inn_t top_p_t top_n_t outp_t outn_t refp refc refn ladder_top ladder_bottom vcmi_t ck1_t ck1_b_t ck1a_t ck2_t ck2_b_t
+ sel_off sel_off_b sel_off sel_off_b mid_t mid_b_t sel_off sel_off_b sel_off sel_off_b mid_t mid_b_t
+ sel_off sel_off_b sel_off sel_off_b mid_t mid_b_t vdd 0 mdac
xload_p_t outp_t load_p_t high low vdd 0 tgate
xload_n_t outn_t load_n_t high low vdd 0 tgate
xcl_p_t load_p_t 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n_t load_n_t 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xota_t top_n_t top_p_t outp_t outn_t ck1_t ck1_b_t ck2_t ck2_b_t refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 ota

.control

* Tian's loop gain from a voltage injection (voltage_run, current_run) and a current
* injection (voltage, current) at the same break
define tian(voltage_run, current_run, voltage, current) -1/(1 - 1/(2*(current_run*voltage - voltage_run*current) + voltage_run + current))

let ok = 1

* operating point
op
let out_op_p = v(outp)
let out_op_n = v(outn)
* first-stage levels
* Read from nets, because an extracted core keeps the schematic's net names but not its device names.
let tail_v = v(xcore.tail)
let drain_v = (v(dp) + v(dn))/2
let first_v = (v(o1p) + v(o1n))/2
let load_v = (v(xcore.sp) + v(xcore.sn))/2
echo "out_op_p_v = $&out_op_p"
echo "out_op_n_v = $&out_op_n"
echo "tail_v = $&tail_v"
echo "drain_v = $&drain_v"
echo "first_stage_v = $&first_v"
echo "load_drain_v = $&load_v"

* differential loop, Tian's voltage and current injections at both inputs
alter vbrk_p ac = 1
alter vbrk_n ac = -1
ac dec 20 100 1g
let break_voltage = (v(top_p) - v(top_n))/2
let break_current = (i(vbrk_p) - i(vbrk_n))/2
let ota = (v(outp) - v(outn))/(v(ota_inp) - v(ota_inn))
let gain_ota = db(ota[0])
alter vbrk_p ac = 0
alter vbrk_n ac = 0
alter ibrk_p ac = 1
alter ibrk_n ac = -1
ac dec 20 100 1g
let break_voltage = (v(top_p) - v(top_n))/2
let break_current = (i(vbrk_p) - i(vbrk_n))/2
let t = tian(ac1.break_voltage, ac1.break_current, break_voltage, break_current)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor(tph[0]/360 + 0.5)
* differential loop gain into the run folder, for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tmag tph
let gain_loop = db(t[0])
let ugf_diff_hz = -1
let phase_diff = -1000
meas ac ugf_diff_hz when tmag=1 fall=1
meas ac phase_diff find tph at=ugf_diff_hz
let pm_diff = 180 + phase_diff
let ugf_mhz = ugf_diff_hz/1e6
let sign_diff = real(t[0])
echo "ota_gain_db = $&ac1.gain_ota"
echo "loop_gain_db = $&gain_loop"
echo "loop_ugf_mhz = $&ugf_mhz"
alter ibrk_p ac = 0
alter ibrk_n ac = 0

* output CM loop
alter vbrk_o ac = 1
ac dec 20 100 1g
let break_voltage = v(cmo)
let break_current = i(vbrk_o)
alter vbrk_o ac = 0
alter ibrk_o ac = 1
ac dec 20 100 1g
let break_voltage = v(cmo)
let break_current = i(vbrk_o)
let t = tian(ac3.break_voltage, ac3.break_current, break_voltage, break_current)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor(tph[0]/360 + 0.5)
let ugf_out_hz = -1
let phase_out = -1000
meas ac ugf_out_hz when tmag=1 fall=1
meas ac phase_out find tph at=ugf_out_hz
let pm_out = 180 + phase_out
let ugf_mhz = ugf_out_hz/1e6
let sign_out = real(t[0])
echo "cmfb_out_ugf_mhz = $&ugf_mhz"
alter ibrk_o ac = 0

* first-stage CM loop
alter vbrk_1 ac = 1
ac dec 20 100 1g
let break_voltage = v(cm1)
let break_current = i(vbrk_1)
alter vbrk_1 ac = 0
alter ibrk_1 ac = 1
ac dec 20 100 1g
let break_voltage = v(cm1)
let break_current = i(vbrk_1)
let t = tian(ac5.break_voltage, ac5.break_current, break_voltage, break_current)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor(tph[0]/360 + 0.5)
let ugf_first_hz = -1
let phase_first = -1000
meas ac ugf_first_hz when tmag=1 fall=1
meas ac phase_first find tph at=ugf_first_hz
let pm_first = 180 + phase_first
let ugf_mhz = ugf_first_hz/1e6
let sign_first = real(t[0])
echo "cmfb_first_ugf_mhz = $&ugf_mhz"

* end of the tenth phase 2 in the switched copy
* It starts from rest (uic) because the floating CMFB nodes make the operating point of the
* switched copy ill-conditioned, and the first time step then fails.
tran 1n 10u 0 uic
let out_tran_p = -10
let out_tran_n = -10
meas tran out_tran_p find v(outp_t) at=9989n
meas tran out_tran_n find v(outn_t) at=9989n
echo "out_tran_p_v = $&out_tran_p"
echo "out_tran_n_v = $&out_tran_n"
let dev_p = abs(out_tran_p - op1.out_op_p)
let dev_n = abs(out_tran_n - op1.out_op_n)
let dev_mv = 1000*max(dev_p, dev_n)
echo "op_tran_difference_mv = $&dev_mv"
if dev_mv > 50
  echo "note: the operating point is over 50 mV from the switched network, so the margins below do not describe it"
  let ok = 0
end

* margins, printed only where the loop is negative at low frequency and crosses unity once measured
let pm_diff = ac2.pm_diff
let pm_out = ac4.pm_out
let pm_first = ac6.pm_first
if ac2.sign_diff <= 0 | ac2.pm_diff < -360
  echo "note: no valid crossover in the differential loop"
  let ok = 0
end
if ok > 0
  echo "pm_diff_deg = $&pm_diff"
end
let cm_ok = 1
if ac4.sign_out <= 0 | ac4.pm_out < -360
  echo "note: no valid crossover in the output CM loop"
  let cm_ok = 0
else
  echo "pm_cmfb_out_deg = $&pm_out"
end
if ac6.sign_first <= 0 | ac6.pm_first < -360
  echo "note: no valid crossover in the first-stage CM loop"
  let cm_ok = 0
else
  echo "pm_cmfb_first_deg = $&pm_first"
end
if cm_ok > 0
  let pm_cm = min(pm_out, pm_first)
  echo "pm_cmfb_deg = $&pm_cm"
end
.endc
.end
