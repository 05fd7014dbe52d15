* Patvel supply current at 1 MS/s, averaged over five conversions after start-up
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/subadc.spice
.include $ROOT/cells/patvel.spice
.include $ROOT/benches/stage_fixture.spice
.options klu

* a slow sine that moves the code every cycle
vsource_p source_p 0 sin(0.9 0.4 73k)
vsource_n source_n 0 sin(0.9 -0.4 73k)
* written by benches/residue_inputs.py --supply: the next stage's code from the ideal residues of the sine at each sample, 10 us
vnext_up next_up 0 pwl
+ 0n 0 1995n 0 1996n {vdd} 5995n {vdd} 5996n 0 10000n 0
vnext_up_b next_up_b 0 pwl
+ 0n {vdd} 1995n {vdd} 1996n 0 5995n 0 5996n {vdd} 10000n {vdd}
vnext_mid next_mid 0 pwl
+ 0n {vdd} 995n {vdd} 996n 0 5995n 0 5996n {vdd} 6995n {vdd}
+ 6996n 0 7995n 0 7996n {vdd} 8995n {vdd} 8996n 0 10000n 0
vnext_mid_b next_mid_b 0 pwl
+ 0n 0 995n 0 996n {vdd} 5995n {vdd} 5996n 0 6995n 0
+ 6996n {vdd} 7995n {vdd} 7996n 0 8995n 0 8996n {vdd} 10000n {vdd}
vnext_down next_down 0 pwl
+ 0n 0 995n 0 996n {vdd} 1995n {vdd} 1996n 0 6995n 0
+ 6996n {vdd} 7995n {vdd} 7996n 0 8995n 0 8996n {vdd} 10000n {vdd}
vnext_down_b next_down_b 0 pwl
+ 0n {vdd} 995n {vdd} 996n 0 1995n 0 1996n {vdd} 6995n {vdd}
+ 6996n 0 7995n 0 7996n {vdd} 8995n {vdd} 8996n 0 10000n 0
rdrive_p source_p inp 100
rdrive_n source_n inn 100

.save i(vdd) i(vtop) i(vbottom) i(vrefp) i(vrefc) i(vrefn)
.control
tran 1n 10u 0 5n
meas tran supply_avg avg i(vdd) from=5u to=10u
meas tran top_avg avg i(vtop) from=5u to=10u
let current_ma = -supply_avg * 1e3
let ladder_ua = -top_avg * 1e6
echo "current_ma = $&current_ma"
echo "ladder_ua = $&ladder_ua"
.endc
.end
