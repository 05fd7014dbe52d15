* Bench fixture around patvel: the stage sources, decision pins and the stage
.include $ROOT/benches/stage_sources.spice

* decision pins: a pad and a short wire each
ct1 t1 0 20f
ct2 t2 0 20f
ct3 t3 0 20f
ct4 t4 0 20f
ct5 t5 0 20f
ct6 t6 0 20f

xdut inp inn outp outn refp refc refn ladder_top ladder_bottom ibias phi1 phi1a phi2 phi2a
+ t1 t2 t3 t4 t5 t6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 patvel

