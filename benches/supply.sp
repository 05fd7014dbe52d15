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
