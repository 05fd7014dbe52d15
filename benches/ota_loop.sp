* Differential loop of the drawn OTA alone in the phase-2 network
.include $ROOT/cells/bias.spice
.include $ROOT/cells/tgate.spice

* supply, references and bias current
vdd vdd 0 {vdd}
vrefc refc_s 0 0.9
rrefc refc_s refc 10
crefc refc 0 1n
vvcmi vcmi_s 0 0.6
rvcmi vcmi_s vcmi 10
cvcmi vcmi 0 1n
iref vdd ibias 10u
xbias ibias vcmi vbt vbp vbpc vbnc vcp vbn1 vrep vdd 0 bias

* static phase-2 controls
vhigh high 0 {vdd}
vlow low 0 0
rck1 low ck1 50
rck1b high ck1_b 50
rck2 high ck2 50
rck2b low ck2_b 50

* three sampling units on refc (D = 0), one flipped across, 0.5 pF each as in the MDAC
xcp1 top_p bottom_p1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp2 top_p bottom_p2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3 top_p bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp4 top_p bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn1 top_n bottom_n1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn2 top_n bottom_n2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3 top_n bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn4 top_n bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xmid_p1 bottom_p1 refc high low vdd 0 tgate
xmid_p2 bottom_p2 refc high low vdd 0 tgate
xmid_p3 bottom_p3 refc high low vdd 0 tgate
xmid_n1 bottom_n1 refc high low vdd 0 tgate
xmid_n2 bottom_n2 refc high low vdd 0 tgate
xmid_n3 bottom_n3 refc high low vdd 0 tgate
xflip_p bottom_p4 outp high low vdd 0 tgate wn=8 wp=16
xflip_n bottom_n4 outn high low vdd 0 tgate wn=8 wp=16
xtop_p top_p low vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_n top_n low vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* next stage, 1 pF a side
xload_p outp load_p high low vdd 0 tgate
xload_n outn load_n high low vdd 0 tgate
xcl_p load_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n load_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* the drawn OTA as its two cells
xcore ota_inp ota_inn outp outn o1p o1n cmo cm1 dp dn vbt vbpc vbnc vcp vdd 0 ota_core
xcmfb outp outn o1p o1n cmo cm1 ck1 ck1_b ck2 ck2_b refc vbp vbn1 vrep vdd 0 ota_cmfb

* loop breaks: series source toward the OTA, current into the network side
vbrk_p top_p ota_inn dc 0 ac 0
ibrk_p 0 top_p dc 0 ac 0
vbrk_n top_n ota_inp dc 0 ac 0
ibrk_n 0 top_n dc 0 ac 0

* DC paths of the floating nodes
* The controlled sources close each DC loop as the switched capacitors do, and the 1 GH chokes
* keep them out of the loop above a few hertz.
btop_p top_p_dc 0 v = v(vcmi) + 0.22*(v(outp) - v(refc))
btop_n top_n_dc 0 v = v(vcmi) + 0.22*(v(outn) - v(refc))
bcmo cmo_dc 0 v = (v(outp) + v(outn))/2 + v(vbp) - v(refc)
bcm1 cm1_dc 0 v = (v(o1p) + v(o1n))/2 + v(vbn1) - v(vrep)
ltop_p top_p_dc top_p 1G
ltop_n top_n_dc top_n 1G
lcmo cmo_dc cmo 1G
lcm1 cm1_dc cm1 1G

.control
op
let out_p = v(outp)
let out_n = v(outn)
echo "out_op_p_v = $&out_p"
echo "out_op_n_v = $&out_n"

* Tian's voltage and current injections at both inputs
alter vbrk_p ac = 1
alter vbrk_n ac = -1
ac dec 20 100 1g
let vv = (v(top_p) - v(top_n))/2
let iv = (i(vbrk_p) - i(vbrk_n))/2
alter vbrk_p ac = 0
alter vbrk_n ac = 0
alter ibrk_p ac = 1
alter ibrk_n ac = -1
ac dec 20 100 1g
let t = -1/(1 - 1/(2*(ac1.iv*(v(top_p) - v(top_n))/2 - ac1.vv*(i(vbrk_p) - i(vbrk_n))/2) + ac1.vv + (i(vbrk_p) - i(vbrk_n))/2))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor(tph[0]/360 + 0.5)
let gain_loop = db(t[0])
let ugf_hz = -1
let phase = -1000
meas ac ugf_hz when tmag=1 fall=1
meas ac phase find tph at=ugf_hz
let pm = 180 + phase
let ugf_mhz = ugf_hz/1e6
echo "loop_gain_db = $&gain_loop"
echo "loop_ugf_mhz = $&ugf_mhz"

* printed only where the loop is negative at low frequency and crosses unity once
if real(t[0]) <= 0 | pm < -360
  echo "note: no valid crossover in the differential loop"
else
  echo "pm_diff_deg = $&pm"
end
.endc
.end
