* Patvel residue: trimmed at 27 C and 1.8 V, then held inputs around every threshold, read at the phi2a fall
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/subadc.spice
.include $ROOT/cells/patvel.spice
.include $ROOT/benches/stage_fixture.spice
.options reltol=1e-4 method=gear klu

* held inputs: 0, +-0.9 V and +-20, +-80 mV around each threshold, after the start-up
* of both CM loops from the operating point, which leaves the outputs near a rail
* written by benches/residue_inputs.py: 6 settling cycles at 0 V, then 27 held inputs, 33 us in all
vsource_p source_p 0 pwl
+ 0n 0.90000 600n 0.90000 602n 0.90000 1600n 0.90000 1602n 0.90000 2600n 0.90000
+ 2602n 0.90000 3600n 0.90000 3602n 0.90000 4600n 0.90000 4602n 0.90000 5600n 0.90000
+ 5602n 0.90000 6600n 0.90000 6602n 1.35000 7600n 1.35000 7602n 0.45000 8600n 0.45000
+ 8602n 0.57875 9600n 0.57875 9602n 0.60875 10600n 0.60875 10602n 0.62875 11600n 0.62875
+ 11602n 0.65875 12600n 0.65875 12602n 0.69125 13600n 0.69125 13602n 0.72125 14600n 0.72125
+ 14602n 0.74125 15600n 0.74125 15602n 0.77125 16600n 0.77125 16602n 0.80375 17600n 0.80375
+ 17602n 0.83375 18600n 0.83375 18602n 0.85375 19600n 0.85375 19602n 0.88375 20600n 0.88375
+ 20602n 0.91625 21600n 0.91625 21602n 0.94625 22600n 0.94625 22602n 0.96625 23600n 0.96625
+ 23602n 0.99625 24600n 0.99625 24602n 1.02875 25600n 1.02875 25602n 1.05875 26600n 1.05875
+ 26602n 1.07875 27600n 1.07875 27602n 1.10875 28600n 1.10875 28602n 1.14125 29600n 1.14125
+ 29602n 1.17125 30600n 1.17125 30602n 1.19125 31600n 1.19125 31602n 1.22125
vsource_n source_n 0 pwl
+ 0n 0.90000 600n 0.90000 602n 0.90000 1600n 0.90000 1602n 0.90000 2600n 0.90000
+ 2602n 0.90000 3600n 0.90000 3602n 0.90000 4600n 0.90000 4602n 0.90000 5600n 0.90000
+ 5602n 0.90000 6600n 0.90000 6602n 0.45000 7600n 0.45000 7602n 1.35000 8600n 1.35000
+ 8602n 1.22125 9600n 1.22125 9602n 1.19125 10600n 1.19125 10602n 1.17125 11600n 1.17125
+ 11602n 1.14125 12600n 1.14125 12602n 1.10875 13600n 1.10875 13602n 1.07875 14600n 1.07875
+ 14602n 1.05875 15600n 1.05875 15602n 1.02875 16600n 1.02875 16602n 0.99625 17600n 0.99625
+ 17602n 0.96625 18600n 0.96625 18602n 0.94625 19600n 0.94625 19602n 0.91625 20600n 0.91625
+ 20602n 0.88375 21600n 0.88375 21602n 0.85375 22600n 0.85375 22602n 0.83375 23600n 0.83375
+ 23602n 0.80375 24600n 0.80375 24602n 0.77125 25600n 0.77125 25602n 0.74125 26600n 0.74125
+ 26602n 0.72125 27600n 0.72125 27602n 0.69125 28600n 0.69125 28602n 0.65875 29600n 0.65875
+ 29602n 0.62875 30600n 0.62875 30602n 0.60875 31600n 0.60875 31602n 0.57875
* next stage's code from the ideal residues
vnext_up next_up 0 pwl
+ 0n 0 7995n 0 7996n {vdd} 8995n {vdd} 8996n 0 9995n 0
+ 9996n {vdd} 11995n {vdd} 11996n 0 13995n 0 13996n {vdd} 15995n {vdd}
+ 15996n 0 17995n 0 17996n {vdd} 19995n {vdd} 19996n 0 21995n 0
+ 21996n {vdd} 23995n {vdd} 23996n 0 25995n 0 25996n {vdd} 27995n {vdd}
+ 27996n 0 29995n 0 29996n {vdd} 31995n {vdd} 31996n 0 33000n 0
vnext_up_b next_up_b 0 pwl
+ 0n {vdd} 7995n {vdd} 7996n 0 8995n 0 8996n {vdd} 9995n {vdd}
+ 9996n 0 11995n 0 11996n {vdd} 13995n {vdd} 13996n 0 15995n 0
+ 15996n {vdd} 17995n {vdd} 17996n 0 19995n 0 19996n {vdd} 21995n {vdd}
+ 21996n 0 23995n 0 23996n {vdd} 25995n {vdd} 25996n 0 27995n 0
+ 27996n {vdd} 29995n {vdd} 29996n 0 31995n 0 31996n {vdd} 33000n {vdd}
vnext_mid next_mid 0 pwl
+ 0n {vdd} 7995n {vdd} 7996n 0 33000n 0
vnext_mid_b next_mid_b 0 pwl
+ 0n 0 7995n 0 7996n {vdd} 33000n {vdd}
vnext_down next_down 0 pwl
+ 0n 0 8995n 0 8996n {vdd} 9995n {vdd} 9996n 0 11995n 0
+ 11996n {vdd} 13995n {vdd} 13996n 0 15995n 0 15996n {vdd} 17995n {vdd}
+ 17996n 0 19995n 0 19996n {vdd} 21995n {vdd} 21996n 0 23995n 0
+ 23996n {vdd} 25995n {vdd} 25996n 0 27995n 0 27996n {vdd} 29995n {vdd}
+ 29996n 0 31995n 0 31996n {vdd} 33000n {vdd}
vnext_down_b next_down_b 0 pwl
+ 0n {vdd} 8995n {vdd} 8996n 0 9995n 0 9996n {vdd} 11995n {vdd}
+ 11996n 0 13995n 0 13996n {vdd} 15995n {vdd} 15996n 0 17995n 0
+ 17996n {vdd} 19995n {vdd} 19996n 0 21995n 0 21996n {vdd} 23995n {vdd}
+ 23996n 0 25995n 0 25996n {vdd} 27995n {vdd} 27996n 0 29995n 0
+ 29996n {vdd} 31995n {vdd} 31996n 0 33000n 0
rdrive_p source_p inp 100
rdrive_n source_n inn 100

.save v(vdd) v(phi1a) v(phi2a) v(source_p) v(source_n) v(refp_source) v(refn_source) v(outp) v(outn)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.control
.include $ROOT/benches/trim_search.spice
tran 1n 33u 0 5n
write residue.raw v(vdd) v(phi1a) v(phi2a) v(source_p) v(source_n) v(refp_source) v(refn_source) v(outp) v(outn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
