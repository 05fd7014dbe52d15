* Clock buffers and DAC select logic: complement skew, non-overlap, sampling advance, hold order, edges and select codes
.options method=gear

* supply
vdd vdd 0 {vdd}

* phases: 1 MHz, 10 ns gaps, advanced phases fall 3 ns early, 50 ohm sources
vphi1 phi1_source 0 pulse(0 {vdd} 0 1n 1n 488n 1u)
vphi1a phi1a_source 0 pulse(0 {vdd} 0 1n 1n 485n 1u)
vphi2 phi2_source 0 pulse(0 {vdd} 500n 1n 1n 488n 1u)
vphi2a phi2a_source 0 pulse(0 {vdd} 500n 1n 1n 485n 1u)
rphi1 phi1_source phi1 50
rphi1a phi1a_source phi1a 50
rphi2 phi2_source phi2 50
rphi2a phi2a_source phi2a 50

* thermometer code, changed 3 ns after each phi1a fall: D = 0, -3, +3, -1, +1, -2, +2
vt1 t1_source 0 pwl(0 {vdd} 1488n {vdd} 1489n 0 2488n 0 2489n {vdd})
vt2 t2_source 0 pwl(0 {vdd} 1488n {vdd} 1489n 0 2488n 0 2489n {vdd} 5488n {vdd} 5489n 0 6488n 0 6489n {vdd})
vt3 t3_source 0 pwl(0 {vdd} 1488n {vdd} 1489n 0 2488n 0 2489n {vdd} 3488n {vdd} 3489n 0 4488n 0 4489n {vdd}
+ 5488n {vdd} 5489n 0 6488n 0 6489n {vdd})
vt4 t4_source 0 pwl(0 0 2488n 0 2489n {vdd} 3488n {vdd} 3489n 0 4488n 0 4489n {vdd} 5488n {vdd} 5489n 0
+ 6488n 0 6489n {vdd})
vt5 t5_source 0 pwl(0 0 2488n 0 2489n {vdd} 3488n {vdd} 3489n 0 6488n 0 6489n {vdd})
vt6 t6_source 0 pwl(0 0 2488n 0 2489n {vdd} 3488n {vdd} 3489n 0)
rt1 t1_source t1 50
rt2 t2_source t2 50
rt3 t3_source t3 50
rt4 t4_source t4 50
rt5 t5_source t5 50
rt6 t6_source t6 50

* blocks under test
xclocks phi1 phi1a phi2 phi2a ck1 ck1_b ck1a ck1a_b ck1a_hold_b ck2 ck2_b ck2a ck2a_b vdd 0 clocks
xdaclogic t1 t2 t3 t4 t5 t6 ck2 up1 up1_b dn1 dn1_b mid1 mid1_b up2 up2_b dn2 dn2_b mid2 mid2_b
+ up3 up3_b dn3 dn3_b mid3 mid3_b vdd 0 daclogic

* switch terminals held at mid-rail
vmid mid_source 0 0.9
rmid mid_source mid 10
cmid mid 0 1n

* ck1: input sampling and CMFB switches
xs1 mid mid ck1 ck1_b vdd 0 tgate wn=8 wp=16
xs2 mid mid ck1 ck1_b vdd 0 tgate wn=8 wp=16
xs3 mid mid ck1 ck1_b vdd 0 tgate wn=8 wp=16
xs4 mid mid ck1 ck1_b vdd 0 tgate wn=8 wp=16
xs5 mid mid ck1 ck1_b vdd 0 tgate wn=8 wp=16
xs6 mid mid ck1 ck1_b vdd 0 tgate wn=8 wp=16
xs7 mid mid ck1 ck1_b vdd 0 tgate wn=8 wp=16
xs8 mid mid ck1 ck1_b vdd 0 tgate wn=8 wp=16
xcm1a mid mid ck1 ck1_b vdd 0 tgate wn=1 wp=2
xcm1b mid mid ck1 ck1_b vdd 0 tgate wn=1 wp=2
xcm1c mid mid ck1 ck1_b vdd 0 tgate wn=1 wp=2
xcm1d mid mid ck1 ck1_b vdd 0 tgate wn=1 wp=2
xcm1e mid mid ck1 ck1_b vdd 0 tgate wn=0.42 wp=0.84
xcm1f mid mid ck1 ck1_b vdd 0 tgate wn=0.42 wp=0.84
xcm1g mid mid ck1 ck1_b vdd 0 tgate wn=0.42 wp=0.84
xcm1h mid mid ck1 ck1_b vdd 0 tgate wn=0.42 wp=0.84

* ck1a: top-plate switches and the sub-ADC's input hold, whose pfets are on ck1a_hold_b
xtop_p mid ck1a mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_n mid ck1a mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold_p mid mid ck1a ck1a_hold_b vdd 0 tgate wn=8 wp=16
xhold_n mid mid ck1a ck1a_hold_b vdd 0 tgate wn=8 wp=16

* ck1a_b: the six comparator strobes and their route
* Inputs are set apart so that every latch decides at once and none sits metastable.
xcomp1 mid 0 0 mid ck1a_b decision1 vdd 0 comparator
xcomp2 mid 0 0 mid ck1a_b decision2 vdd 0 comparator
xcomp3 mid 0 0 mid ck1a_b decision3 vdd 0 comparator
xcomp4 mid 0 0 mid ck1a_b decision4 vdd 0 comparator
xcomp5 mid 0 0 mid ck1a_b decision5 vdd 0 comparator
xcomp6 mid 0 0 mid ck1a_b decision6 vdd 0 comparator
* estimated wire load, strobe route past the comparators
cw_strobe ck1a_b 0 15f

* ck2: flip, output short, CMFB and hold reset switches; daclogic is on ck2 as well
* The short conducts while phi2 is low, so its nfet is on ck2_b and its pfet on ck2.
xflip1 mid mid ck2 ck2_b vdd 0 tgate wn=8 wp=16
xflip2 mid mid ck2 ck2_b vdd 0 tgate wn=8 wp=16
xshort mid mid ck2_b ck2 vdd 0 tgate
xcm2a mid mid ck2 ck2_b vdd 0 tgate wn=1 wp=2
xcm2b mid mid ck2 ck2_b vdd 0 tgate wn=1 wp=2
xcm2c mid mid ck2 ck2_b vdd 0 tgate wn=1 wp=2
xcm2d mid mid ck2 ck2_b vdd 0 tgate wn=1 wp=2
xcm2e mid mid ck2 ck2_b vdd 0 tgate wn=0.42 wp=0.84
xcm2f mid mid ck2 ck2_b vdd 0 tgate wn=0.42 wp=0.84
xcm2g mid mid ck2 ck2_b vdd 0 tgate wn=0.42 wp=0.84
xcm2h mid mid ck2 ck2_b vdd 0 tgate wn=0.42 wp=0.84
xreset_p mid mid ck2 ck2_b vdd 0 tgate wn=1 wp=2
xreset_n mid mid ck2 ck2_b vdd 0 tgate wn=1 wp=2

* ck2a: next-stage top plates
xnext_a ck2a 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xnext_a_b ck2a_b 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* DAC switches, two per select
xup1p mid mid up1 up1_b vdd 0 tgate
xup1n mid mid up1 up1_b vdd 0 tgate
xdn1p mid mid dn1 dn1_b vdd 0 tgate
xdn1n mid mid dn1 dn1_b vdd 0 tgate
xmid1p mid mid mid1 mid1_b vdd 0 tgate
xmid1n mid mid mid1 mid1_b vdd 0 tgate
xup2p mid mid up2 up2_b vdd 0 tgate
xup2n mid mid up2 up2_b vdd 0 tgate
xdn2p mid mid dn2 dn2_b vdd 0 tgate
xdn2n mid mid dn2 dn2_b vdd 0 tgate
xmid2p mid mid mid2 mid2_b vdd 0 tgate
xmid2n mid mid mid2 mid2_b vdd 0 tgate
xup3p mid mid up3 up3_b vdd 0 tgate
xup3n mid mid up3 up3_b vdd 0 tgate
xdn3p mid mid dn3 dn3_b vdd 0 tgate
xdn3n mid mid dn3 dn3_b vdd 0 tgate
xmid3p mid mid mid3 mid3_b vdd 0 tgate
xmid3n mid mid mid3 mid3_b vdd 0 tgate

.save v(vdd) v(ck1) v(ck1_b) v(ck1a) v(ck1a_b) v(ck1a_hold_b) v(ck2) v(ck2_b) v(ck2a) v(ck2a_b)
+ v(up1) v(up1_b) v(dn1) v(dn1_b) v(mid1) v(mid1_b) v(up2) v(up2_b) v(dn2) v(dn2_b) v(mid2) v(mid2_b)
+ v(up3) v(up3_b) v(dn3) v(dn3_b) v(mid3) v(mid3_b)

.control
tran 1n 7.5u 0 2n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] - low
let rail_low = 0.1
let rail_high = v(vdd)[0] - rail_low
let never = 1
let missing = 0

* complement skew and 10-90 % edges, one cycle of the clocks and every select edge
let skew = 0
let edge = 0
foreach s ck1 ck1a ck2 ck2a up1 dn1 mid1 up2 dn2 mid2 up3 dn3 mid3
  set sb = {$s}_b
  strcmp other $s ck1a
  if $other = 0
    set sb = ck1a_hold_b
  end
  foreach direction 1 2
    if $direction = 1
      set edge_true = rise
      set edge_comp = fall
    else
      set edge_true = fall
      set edge_comp = rise
    end
    let t_true = never
    meas tran t_true when v($s)=$&half $edge_true=1 td=400n
    let start = t_true - 5n
    let t_comp = never
    meas tran t_comp when v($sb)=$&half $edge_comp=1 td=$&start
    if t_true >= never | t_comp >= never
      echo "missing edge $direction of $s"
      let missing = missing + 1
    else
      let pair_skew = (t_comp - t_true) * 1e9
      echo "skew of $s edge $direction: $&pair_skew ns"
      if abs(t_true - t_comp) > skew
        let skew = abs(t_true - t_comp)
      end
    end
    set edge_dir = $edge_true
    foreach x $s $sb
      let t_from = never
      let t_to = never
      meas tran t_from when v($x)=$&low $edge_dir=1 td=$&start
      meas tran t_to when v($x)=$&high $edge_dir=1 td=$&start
      let t_edge = abs(t_to - t_from)
      if t_from >= never | t_to >= never
        echo "missing edge of $x"
        let missing = missing + 1
      else
        let edge_print = t_edge * 1e9
        echo "edge of $x: $&edge_print ns"
        if t_edge > edge
          let edge = t_edge
        end
      end
      set edge_dir = $edge_comp
    end
  end
end

* edges of the comparator strobe, which has no complement
let start = 400n
foreach direction 1 2
  let t_from = never
  let t_to = never
  if $direction = 1
    meas tran t_from when v(ck1a_b)=$&low rise=1 td=$&start
    meas tran t_to when v(ck1a_b)=$&high rise=1 td=$&start
  else
    meas tran t_from when v(ck1a_b)=$&high fall=1 td=$&start
    meas tran t_to when v(ck1a_b)=$&low fall=1 td=$&start
  end
  if t_from >= never | t_to >= never
    echo "missing edge $direction of ck1a_b"
    let missing = missing + 1
  else
    let t_edge = t_to - t_from
    let edge_print = t_edge * 1e9
    echo "edge of ck1a_b: $&edge_print ns"
    if t_edge > edge
      let edge = t_edge
    end
  end
end

* per cycle: non-overlap at both phase changes, then the selects against the code
* on_X is -1 for a phase-1 clock, 1 for a switch closed in this phi2, 0 for one left open
compose codes values 0 (-3) 3 (-1) 1 (-2) 2
let on_ck1 = -1
let on_ck1a = -1
let on_ck2 = 1
let on_ck2a = 1
let gap = 1
let advance = 1
let hold_lead = 1
let top_lead = 1
let errors = 0
let cycle = 0
while cycle < 7
  let d = codes[cycle]
  foreach k 1 2 3
    let on_up{$k} = d ge $k
    let on_dn{$k} = d le -$k
    let on_mid{$k} = 1 - on_up{$k} - on_dn{$k}
  end

  foreach change 1 -1
    let window = cycle * 1u + 720n - 250n * $change
    let finish = window + 60n
    let last_off = 0
    let first_on = never
    foreach s ck1 ck1a ck2 ck2a up1 dn1 mid1 up2 dn2 mid2 up3 dn3 mid3
      set sb = {$s}_b
      let role = on_{$s} * $change
      if role < 0
        set kw_true = fall
        set kw_comp = rise
      else
        set kw_true = rise
        set kw_comp = fall
      end
      if role <> 0
        let t_a = never
        let t_b = never
        meas tran t_a when v($s)=$&half $kw_true=1 td=$&window
        meas tran t_b when v($sb)=$&half $kw_comp=1 td=$&window
        if t_a >= finish | t_b >= finish
          echo "missing phase change of $s in cycle $&cycle"
          let missing = missing + 1
        else
          if role < 0
            let last_off = max(last_off, max(t_a, t_b))
          else
            let first_on = min(first_on, min(t_a, t_b))
          end
        end
      end
    end
    * the hold's pfets turn off as their gate rises at the end of phase 1
    let t_hold = never
    if $change = 1
      meas tran t_hold when v(ck1a_hold_b)=$&half rise=1 td=$&window
    else
      meas tran t_hold when v(ck1a_hold_b)=$&half fall=1 td=$&window
    end
    if t_hold >= finish
      echo "missing phase change of ck1a_hold_b in cycle $&cycle"
      let missing = missing + 1
    else
      if $change = 1
        let last_off = max(last_off, t_hold)
      else
        let first_on = min(first_on, t_hold)
      end
    end
    if first_on - last_off < gap
      let gap = first_on - last_off
    end
  end

  * bottom-plate sampling: ck1a fully low before ck1 or ck1_b starts to open its switch
  let window = cycle * 1u + 400n
  let finish = window + 200n
  let t_top = never
  let t_bottom = never
  let t_bottom_b = never
  meas tran t_top when v(ck1a)=$&low fall=1 td=$&window
  meas tran t_bottom when v(ck1)=$&high fall=1 td=$&window
  meas tran t_bottom_b when v(ck1_b)=$&low rise=1 td=$&window
  if t_top >= finish | t_bottom >= finish | t_bottom_b >= finish
    echo "missing sampling edge in cycle $&cycle"
    let missing = missing + 1
  else
    let lead = min(t_bottom, t_bottom_b) - t_top
    if lead < advance
      let advance = lead
    end
  end

  * top plates open before the hold pfets turn off
  let t_top_half = never
  let t_hold_half = never
  meas tran t_top_half when v(ck1a)=$&half fall=1 td=$&window
  meas tran t_hold_half when v(ck1a_hold_b)=$&half rise=1 td=$&window
  if t_top_half >= finish | t_hold_half >= finish
    echo "missing top-plate or hold edge in cycle $&cycle"
    let missing = missing + 1
  else
    let lead = t_hold_half - t_top_half
    if lead < top_lead
      let top_lead = lead
    end
  end

  * hold fully open before the strobe starts to rise
  let t_hold_n = never
  let t_hold_p = never
  let t_strobe = never
  meas tran t_hold_n when v(ck1a)=$&rail_low fall=1 td=$&window
  meas tran t_hold_p when v(ck1a_hold_b)=$&rail_high rise=1 td=$&window
  meas tran t_strobe when v(ck1a_b)=$&low rise=1 td=$&window
  if t_hold_n >= finish | t_hold_p >= finish | t_strobe >= finish
    echo "missing hold or strobe edge in cycle $&cycle"
    let missing = missing + 1
  else
    let lead = t_strobe - max(t_hold_n, t_hold_p)
    if lead < hold_lead
      let hold_lead = lead
    end
  end

  let t_on = cycle * 1u + 900n
  let t_off = cycle * 1u + 1400n
  foreach k 1 2 3
    foreach kind up dn mid
      let expect = on_{$kind}{$k}
      let v_true = never
      let v_comp = never
      meas tran v_true find v({$kind}{$k}) at=$&t_on
      meas tran v_comp find v({$kind}{$k}_b) at=$&t_on
      if abs(v_true - expect * v(vdd)[0]) > low | abs(v_comp - (1 - expect) * v(vdd)[0]) > low
        echo "code $&d: $kind$k wrong"
        let errors = errors + 1
      end
      let v_true = never
      let v_comp = never
      meas tran v_true find v({$kind}{$k}) at=$&t_off
      meas tran v_comp find v({$kind}{$k}_b) at=$&t_off
      if abs(v_true) > low | abs(v_comp - v(vdd)[0]) > low
        echo "phi1 after code $&d: $kind$k not open"
        let errors = errors + 1
      end
    end
  end
  let cycle = cycle + 1
end

if missing > 0
  echo "$&missing measurements missing, no figures"
  quit 1
end
let skew_ns = skew * 1e9
let gap_ns = gap * 1e9
let edge_ns = edge * 1e9
let advance_ns = advance * 1e9
let hold_lead_ns = hold_lead * 1e9
let top_plate_lead_ns = top_lead * 1e9
echo "skew_ns = $&skew_ns"
echo "gap_ns = $&gap_ns"
echo "advance_ns = $&advance_ns"
echo "hold_lead_ns = $&hold_lead_ns"
echo "top_plate_lead_ns = $&top_plate_lead_ns"
echo "edge_ns = $&edge_ns"
echo "logic_errors = $&errors"
.endc
.end
