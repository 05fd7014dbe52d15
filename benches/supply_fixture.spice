* Bench fixture around patvel behind its supply package: the stage sources, decision pins and the stage
.include $ROOT/benches/stage_sources.spice

* decision pins: a pad and a short wire each
ct1 t1 0 20f
ct2 t2 0 20f
ct3 t3 0 20f
ct4 t4 0 20f
ct5 t5 0 20f
ct6 t6 0 20f

* package, a bond wire or a shared rail in vdd and in vss
* Only the stage sits behind it. The references, clocks, input, bias, trim pins and next
* stage stay on the bench's ground and supply, as they would on the hub, so that every
* bounce of the stage's rails shows against its inputs.
lpackage_vdd vdd package_vdd 1n
rpackage_vdd package_vdd stage_vdd 0.3
lpackage_vss stage_vss package_vss 1n
rpackage_vss package_vss 0 0.3

xdut inp inn outp outn refp refc refn ladder_top ladder_bottom ibias phi1 phi1a phi2 phi2a
+ t1 t2 t3 t4 t5 t6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 stage_vdd stage_vss patvel
