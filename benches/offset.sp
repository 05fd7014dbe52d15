* OTA input offset and the reach and steps of its trim, from operating points at seven trim codes
.include $ROOT/cells/ota.spice

.include $ROOT/benches/ota_dc_fixture.spice

* trim pins, set by the control block
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 0
vtrim5 trim5_source 0 0
vtrim6 trim6_source 0 0
vtrim7 trim7_source 0 0
vtrim8 trim8_source 0 0
rtrim0 trim0_source trim0 50
rtrim1 trim1_source trim1 50
rtrim2 trim2_source trim2 50
rtrim3 trim3_source trim3 50
rtrim4 trim4_source trim4 50
rtrim5 trim5_source trim5 50
rtrim6 trim6_source trim6 50
rtrim7 trim7_source trim7 50
rtrim8 trim8_source trim8 50

* OTA as in the stage, loaded by its next stage
xota top_n top_p outp outn ck1 ck1_b ck2 ck2_b refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 ota
xcl_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* top plates: 2 pF of sampling units each
xct_p top_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xct_n top_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* DC servos behind chokes
* The differential servo drives the top plates until outp - outn is near zero. Its loop gain
* is the OTA's own (20000 or more), so the input it leaves is within a microvolt of the one that
* balances the outputs. The common mode of the top plates follows the output's, as in phase 2.
btop_p top_p_dc 0 v = v(vcmi) + 0.22*((v(outp) + v(outn))/2 - v(refc)) + (v(outp) - v(outn))/2
btop_n top_n_dc 0 v = v(vcmi) + 0.22*((v(outp) + v(outn))/2 - v(refc)) - (v(outp) - v(outn))/2
bcmo cmo_dc 0 v = (v(outp) + v(outn))/2 + v(vbp) - v(refc)
bcm1 cm1_dc 0 v = (v(xota.o1p) + v(xota.o1n))/2 + v(vbn1) - v(vrep)
ltop_p top_p_dc top_p 1G
ltop_n top_n_dc top_n 1G
lcmo cmo_dc xota.cmo 1G
lcm1 cm1_dc xota.cm1 1G

.control
let high = @vdd[dc]

* codes 256, 0 and 511, then the single steps at mid-code and at both ends, one operating
* point each; mid-code is where the thermometer bits and the R-2R part all switch at once
let codes = vector(7)
let codes[0] = 256
let codes[1] = 0
let codes[2] = 511
let codes[3] = 255
let codes[4] = 257
let codes[5] = 1
let codes[6] = 510
let balance = vector(7)
let run = 0
while run < 7
  let rest = codes[run]
  let index = 0
  while index < 9
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    if level > 0
      alter vtrim$&index dc = $&high
    else
      alter vtrim$&index dc = 0
    end
    let index = index + 1
  end
  op
  let const.balance[run] = v(top_n) - v(top_p)
  destroy
  let run = run + 1
end

* input that balances the outputs, and the trim's move of it on each side of code 256
let offset_mv = 1e3*balance[0]
let reach_low_mv = 1e3*abs(balance[1] - balance[0])
let reach_high_mv = 1e3*abs(balance[2] - balance[0])
let trim_reach_mv = min(reach_low_mv, reach_high_mv)
let mean_step_uv = 1e6*abs(balance[2] - balance[1])/511
let mid_step_uv = 1e6*max(abs(balance[0] - balance[3]), abs(balance[4] - balance[0]))
let end_step_uv = 1e6*max(abs(balance[5] - balance[1]), abs(balance[2] - balance[6]))

* a step that runs backwards is no step of the trim
let backwards = 0
if (balance[0] - balance[3])*(balance[2] - balance[1]) <= 0
  let backwards = 1
end
if (balance[4] - balance[0])*(balance[2] - balance[1]) <= 0
  let backwards = 1
end
if (balance[5] - balance[1])*(balance[2] - balance[1]) <= 0
  let backwards = 1
end
if (balance[2] - balance[6])*(balance[2] - balance[1]) <= 0
  let backwards = 1
end
let trim_step_uv = max(mean_step_uv, max(mid_step_uv, end_step_uv))
echo "offset_mv = $&offset_mv"
echo "reach_code0_mv = $&reach_low_mv"
echo "reach_code511_mv = $&reach_high_mv"
echo "trim_reach_mv = $&trim_reach_mv"
echo "mean_step_uv = $&mean_step_uv"
echo "mid_step_uv = $&mid_step_uv"
echo "end_step_uv = $&end_step_uv"
if backwards > 0
  echo "note: a single step at mid-code or at an end moved the balance against the span"
else
  echo "trim_step_uv = $&trim_step_uv"
end
.endc
.end
