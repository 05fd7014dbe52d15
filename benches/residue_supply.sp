* Patvel residue behind a supply package of 1 nH and 0.3 ohm in vdd and in vss
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/subadc.spice
.include $ROOT/cells/patvel.spice
.include $ROOT/benches/supply_fixture.spice
.options reltol=1e-4 method=gear klu

* held inputs: 0 V, +-0.9 V, and 20 mV either side of each outer threshold, where the
* strobe's kick and the most reference switches meet the bounce of the stage's rails
* written by benches/residue_inputs.py --supply-residue: 6 settling cycles at 0 V, then 7 held inputs, 13 us in all
vsource_p source_p 0 pwl
+ 0n 0.90000 600n 0.90000 602n 0.90000 1600n 0.90000 1602n 0.90000 2600n 0.90000
+ 2602n 0.90000 3600n 0.90000 3602n 0.90000 4600n 0.90000 4602n 0.90000 5600n 0.90000
+ 5602n 0.90000 6600n 0.90000 6602n 1.35000 7600n 1.35000 7602n 0.45000 8600n 0.45000
+ 8602n 0.60875 9600n 0.60875 9602n 0.62875 10600n 0.62875 10602n 1.17125 11600n 1.17125
+ 11602n 1.19125
vsource_n source_n 0 pwl
+ 0n 0.90000 600n 0.90000 602n 0.90000 1600n 0.90000 1602n 0.90000 2600n 0.90000
+ 2602n 0.90000 3600n 0.90000 3602n 0.90000 4600n 0.90000 4602n 0.90000 5600n 0.90000
+ 5602n 0.90000 6600n 0.90000 6602n 0.45000 7600n 0.45000 7602n 1.35000 8600n 1.35000
+ 8602n 1.19125 9600n 1.19125 9602n 1.17125 10600n 1.17125 10602n 0.62875 11600n 0.62875
+ 11602n 0.60875
* next stage's code from the ideal residues
vnext_up next_up 0 pwl
+ 0n 0 7995n 0 7996n {vdd} 8995n {vdd} 8996n 0 9995n 0
+ 9996n {vdd} 10995n {vdd} 10996n 0 11995n 0 11996n {vdd} 13000n {vdd}
vnext_up_b next_up_b 0 pwl
+ 0n {vdd} 7995n {vdd} 7996n 0 8995n 0 8996n {vdd} 9995n {vdd}
+ 9996n 0 10995n 0 10996n {vdd} 11995n {vdd} 11996n 0 13000n 0
vnext_mid next_mid 0 pwl
+ 0n {vdd} 7995n {vdd} 7996n 0 13000n 0
vnext_mid_b next_mid_b 0 pwl
+ 0n 0 7995n 0 7996n {vdd} 13000n {vdd}
vnext_down next_down 0 pwl
+ 0n 0 8995n 0 8996n {vdd} 9995n {vdd} 9996n 0 10995n 0
+ 10996n {vdd} 11995n {vdd} 11996n 0 13000n 0
vnext_down_b next_down_b 0 pwl
+ 0n {vdd} 8995n {vdd} 8996n 0 9995n 0 9996n {vdd} 10995n {vdd}
+ 10996n 0 11995n 0 11996n {vdd} 13000n {vdd}
rdrive_p source_p inp 100
rdrive_n source_n inn 100

.save v(vdd) v(phi1a) v(phi2a) v(source_p) v(source_n) v(refp_source) v(refn_source) v(outp) v(outn)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(stage_vdd) v(stage_vss)
.control
.include $ROOT/benches/trim_search.spice
tran 1n 13u 0 5n
write residue.raw v(vdd) v(phi1a) v(phi2a) v(source_p) v(source_n) v(refp_source) v(refn_source) v(outp) v(outn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)

* rails over the held inputs: vdd against the stage's own vss, and that vss against the bench's ground
let rail = v(stage_vdd) - v(stage_vss)
meas tran rail_pp pp rail from=6u to=13u > /dev/null
meas tran bounce_pp pp v(stage_vss) from=6u to=13u > /dev/null
let supply_ripple_mv = 1e3*rail_pp
let ground_bounce_mv = 1e3*bounce_pp
echo "supply_ripple_mv = $&supply_ripple_mv"
echo "ground_bounce_mv = $&ground_bounce_mv"
.endc
.end
