* Trim DAC transfer over all 512 codes, from the operating point of the trim cell alone
vdd vdd 0 {vdd}
vtop top_source 0 1.35
vbottom bottom_source 0 0.45
rtop top_source ladder_top 10
rbottom bottom_source ladder_bottom 10

* tail off, drains at a first-stage level: only the gate voltages are read
vtail vbt 0 {vdd}
vcascode vbpc 0 0.9
vdrain drain 0 0.45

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

xdut drain drain vbt vbpc ladder_top ladder_bottom trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ vdd 0 trim

.control
let high = @vdd[dc]
let gate = vector(512)
let code = 0
while code < 512
  let rest = code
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
  let const.gate[code] = v(xdut.trim_p) - v(xdut.trim_n)
  destroy
  let code = code + 1
end

* the code lowers the gate difference, so every step must be negative
let steps = gate[1,511] - gate[0,510]
let smallest_step_uv = -1e6*maximum(steps)
let largest_step_uv = -1e6*minimum(steps)
let high_end_mv = 1e3*gate[0]
let low_end_mv = 1e3*gate[511]
let mid_mv = 1e3*gate[256]
echo "smallest_step_uv = $&smallest_step_uv"
echo "largest_step_uv = $&largest_step_uv"
echo "code0_mv = $&high_end_mv"
echo "code256_mv = $&mid_mv"
echo "code511_mv = $&low_end_mv"
.endc
.end
