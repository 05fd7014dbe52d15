* Patvel residue drift: trimmed at 27 C and 1.8 V, then 0 V and full scale at the corner
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/subadc.spice
.include $ROOT/cells/patvel.spice
.include $ROOT/benches/stage_fixture.spice
.options reltol=1e-4 method=gear klu

* The drift of a trimmed part is an offset, so three held inputs show it: 0 V and +-0.9 V.
* written by benches/residue_inputs.py --drift: 6 settling cycles at 0 V, then 3 held inputs, 9 us in all
vsource_p source_p 0 pwl
+ 0n 0.90000 600n 0.90000 602n 0.90000 1600n 0.90000 1602n 0.90000 2600n 0.90000
+ 2602n 0.90000 3600n 0.90000 3602n 0.90000 4600n 0.90000 4602n 0.90000 5600n 0.90000
+ 5602n 0.90000 6600n 0.90000 6602n 1.35000 7600n 1.35000 7602n 0.45000
vsource_n source_n 0 pwl
+ 0n 0.90000 600n 0.90000 602n 0.90000 1600n 0.90000 1602n 0.90000 2600n 0.90000
+ 2602n 0.90000 3600n 0.90000 3602n 0.90000 4600n 0.90000 4602n 0.90000 5600n 0.90000
+ 5602n 0.90000 6600n 0.90000 6602n 0.45000 7600n 0.45000 7602n 1.35000
* next stage's code from the ideal residues
vnext_up next_up 0 pwl
+ 0n 0 7995n 0 7996n {vdd} 9000n {vdd}
vnext_up_b next_up_b 0 pwl
+ 0n {vdd} 7995n {vdd} 7996n 0 9000n 0
vnext_mid next_mid 0 pwl
+ 0n {vdd} 7995n {vdd} 7996n 0 9000n 0
vnext_mid_b next_mid_b 0 pwl
+ 0n 0 7995n 0 7996n {vdd} 9000n {vdd}
vnext_down next_down 0 pwl
+ 0n 0 9000n 0
vnext_down_b next_down_b 0 pwl
+ 0n {vdd} 9000n {vdd}
rdrive_p source_p inp 100
rdrive_n source_n inn 100

.save v(vdd) v(phi1a) v(phi2a) v(source_p) v(source_n) v(refp_source) v(refn_source) v(outp) v(outn)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.control
.include $ROOT/benches/trim_search.spice
tran 1n 9u 0 5n
write residue.raw v(vdd) v(phi1a) v(phi2a) v(source_p) v(source_n) v(refp_source) v(refn_source) v(outp) v(outn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
