* OTA low-frequency gain with the outputs held at +-0.45 V a side, and the first-stage margins
.include $ROOT/cells/ota.spice

.include $ROOT/benches/ota_dc_fixture.spice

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

* OTA as its two halves, loaded by its next stage
xcore ota_inp ota_inn outp outn o1p o1n cmo cm1 dp dn vbt vbpc vbnc vcp vdd 0 ota_core
xcmfb outp outn o1p o1n cmo cm1 ck1 ck1_b ck2 ck2_b refc vbp vbn1 vrep vdd 0 ota_cmfb
xtrim dp dn vbt vbpc ladder_top ladder_bottom trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 trim
xwires cm1 cmo dn dp ota_inn ota_inp o1n o1p outn outp vbnc vbpc vbt vcp 0 ota_wires
xcl_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* top plates: 2 pF of sampling units each, with the differential injection in series
xct_p top_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xct_n top_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vinj_p top_p ota_inn dc 0 ac 0.5
vinj_n top_n ota_inp dc 0 ac -0.5

* DC paths of the floating nodes
* The feedback factor of the amplification network (0.22) with the sampled charge taken as
* the swing that holds each output 0.45 V off refc. The 1 GH chokes keep these servos out of
* the AC solution, and the gain is read as a ratio of the OTA's own terminal voltages.
.param swing = 0.45
btop_p top_p_dc 0 v = v(vcmi) + 0.22*(v(outp) - v(refc) - swing*v(polarity))
btop_n top_n_dc 0 v = v(vcmi) + 0.22*(v(outn) - v(refc) + swing*v(polarity))
bcmo cmo_dc 0 v = (v(outp) + v(outn))/2 + v(vbp) - v(refc)
bcm1 cm1_dc 0 v = (v(o1p) + v(o1n))/2 + v(vbn1) - v(vrep)
ltop_p top_p_dc top_p 1G
ltop_n top_n_dc top_n 1G
lcmo cmo_dc cmo 1G
lcm1 cm1_dc cm1 1G
vpolarity polarity 0 1

* first-stage probes
* Kit devices of the schematic's sizes at the extracted core's terminal voltages (p side), so
* that the schematic's vdsat stands beside each measured vds.
etail_s tail_s 0 vdd 0 1
etail_d tail_d 0 xcore.tail_mid 0 1
xprobe_tail tail_d vbt tail_s vdd sky130_fd_pr__pfet_01v8 w=360 l=2 nf=6 ad=104.4 as=104.4 pd=720.58 ps=720.58
etailc_s tailc_s 0 xcore.tail_mid 0 1
etailc_d tailc_d 0 xcore.tail 0 1
xprobe_tailc tailc_d vbpc tailc_s vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=6 ad=43.5 as=43.5 pd=300.58 ps=300.58
epair_g pair_g 0 ota_inp 0 1
epair_s pair_s 0 xcore.tail 0 1
epair_d pair_d 0 dp 0 1
xprobe_pair pair_d pair_g pair_s vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
ecasc_s casc_s 0 dp 0 1
ecasc_d casc_d 0 o1p 0 1
xprobe_casc casc_d vcp casc_s casc_s sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=8 ad=69.6 as=69.6 pd=480.58 ps=480.58
encasc_d ncasc_d 0 o1p 0 1
encasc_s ncasc_s 0 xcore.sp 0 1
xprobe_ncasc ncasc_d vbnc ncasc_s 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
eload_d load_d 0 xcore.sp 0 1
eload_g load_g 0 cm1 0 1
eload_s load_s 0 xcore.degp 0 1
xprobe_load load_d load_g load_s 0 sky130_fd_pr__nfet_01v8 w=36 l=2 nf=4 ad=10.44 as=10.44 pd=72.58 ps=72.58

.control
* one operating point and one 1 Hz point for each sign of the swing
alter vpolarity dc = 1
op
ac lin 1 1 1
alter vpolarity dc = -1
op
ac lin 1 1 1

* outputs, margins and gain of each sign
setplot const
let ok = 1
let gain = 1000
let pair_margin = 10
let cascode_margin = 10
foreach run 1 2
  setplot op$run
  let out_p = v(outp) - v(refc)
  let out_n = v(outn) - v(refc)
  echo "swing $run: outp $&out_p V, outn $&out_n V from refc"
  let missed = abs(abs(out_p) - 0.45) gt 0.01 | abs(abs(out_n) - 0.45) gt 0.01
  set missed = $&missed
  let tail_vds = abs(v(tail_d) - v(tail_s))
  let tail_vdsat = abs(@m.xprobe_tail.msky130_fd_pr__pfet_01v8[vdsat])
  echo "swing $run: tail vds $&tail_vds V, vdsat $&tail_vdsat V"
  let tailc_vds = abs(v(tailc_d) - v(tailc_s))
  let tailc_vdsat = abs(@m.xprobe_tailc.msky130_fd_pr__pfet_01v8[vdsat])
  echo "swing $run: tailc vds $&tailc_vds V, vdsat $&tailc_vdsat V"
  let pair_vds = abs(v(pair_d) - v(pair_s))
  let pair_vdsat = abs(@m.xprobe_pair.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "swing $run: pair vds $&pair_vds V, vdsat $&pair_vdsat V"
  let casc_vds = abs(v(casc_d) - v(casc_s))
  let casc_vdsat = abs(@m.xprobe_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "swing $run: casc vds $&casc_vds V, vdsat $&casc_vdsat V"
  let ncasc_vds = abs(v(ncasc_d) - v(ncasc_s))
  let ncasc_vdsat = abs(@m.xprobe_ncasc.msky130_fd_pr__nfet_01v8[vdsat])
  echo "swing $run: ncasc vds $&ncasc_vds V, vdsat $&ncasc_vdsat V"
  let load_vds = abs(v(load_d) - v(load_s))
  let load_vdsat = abs(@m.xprobe_load.msky130_fd_pr__nfet_01v8[vdsat])
  echo "swing $run: load vds $&load_vds V, vdsat $&load_vdsat V"
  let pair_left = pair_vds - pair_vdsat
  let cascode_left = casc_vds - casc_vdsat
  set pair_left = $&pair_left
  set cascode_left = $&cascode_left
  setplot ac$run
  let ota = (v(outp) - v(outn))/(v(ota_inp) - v(ota_inn))
  let gain_db = db(ota)
  set gain_db = $&gain_db
  echo "swing $run: gain $gain_db dB"
  setplot const
  let pair_margin = min(pair_margin, $pair_left)
  let cascode_margin = min(cascode_margin, $cascode_left)
  let gain = min(gain, $gain_db)
  if $missed gt 0
    echo "note: the outputs missed 0.45 V a side"
    let ok = 0
  end
end

let pair_margin_mv = 1000*pair_margin
let cascode_margin_mv = 1000*cascode_margin
echo "pair_margin_mv = $&pair_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
if ok > 0
  echo "gain_swing_db = $&gain"
end
.endc
.end
