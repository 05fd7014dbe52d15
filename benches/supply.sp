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
vnext_t1_source next_t1_source 0 pwl
+ 0n {vdd} 10000n {vdd}
vnext_t2_source next_t2_source 0 pwl
+ 0n {vdd} 6995n {vdd} 6996n 0 7995n 0 7996n {vdd} 8995n {vdd}
+ 8996n 0 10000n 0
vnext_t3_source next_t3_source 0 pwl
+ 0n {vdd} 995n {vdd} 996n 0 1995n 0 1996n {vdd} 6995n {vdd}
+ 6996n 0 7995n 0 7996n {vdd} 8995n {vdd} 8996n 0 10000n 0
vnext_t4_source next_t4_source 0 pwl
+ 0n 0 1995n 0 1996n {vdd} 5995n {vdd} 5996n 0 10000n 0
vnext_t5_source next_t5_source 0 pwl
+ 0n 0 3995n 0 3996n {vdd} 4995n {vdd} 4996n 0 10000n 0
vnext_t6_source next_t6_source 0 pwl
+ 0n 0 10000n 0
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
