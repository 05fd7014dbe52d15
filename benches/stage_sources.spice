* Sources around the stage: supply, bias, references, clocks, next-stage load and trim pins

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias_leak ibias 0 100meg

.include $ROOT/benches/references.spice
.include $ROOT/benches/next_stage.spice

* clocks: 1 MHz, 10 ns gaps, advanced phases fall 3 ns early
vphi1 phi1_source 0 pulse(0 {vdd} 0 1n 1n 488n 1u)
vphi1a phi1a_source 0 pulse(0 {vdd} 0 1n 1n 485n 1u)
vphi2 phi2_source 0 pulse(0 {vdd} 500n 1n 1n 488n 1u)
vphi2a phi2a_source 0 pulse(0 {vdd} 500n 1n 1n 485n 1u)
rphi1 phi1_source phi1 50
rphi1a phi1a_source phi1a 50
rphi2 phi2_source phi2 50
rphi2a phi2a_source phi2a 50

* next stage, sampling on phi2 with its top plates opened at phi2a
* Each bench writes the DAC selects vnext_up to vnext_down_b from the ideal residues.
vnext1_b next1_b 0 pulse({vdd} 0 0 1n 1n 488n 1u)
vnext2_b next2_b 0 pulse({vdd} 0 500n 1n 1n 488n 1u)
vnext_cm next_cm 0 0.6
xnext outp outn refp refc refn next_cm phi1 next1_b phi2 next2_b phi2a
+ next_up next_up_b next_mid next_mid_b next_down next_down_b vdd 0 next_stage

* offset trim pins, at mid-code until a trim search alters the sources
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 0
vtrim5 trim5_source 0 0
vtrim6 trim6_source 0 0
vtrim7 trim7_source 0 0
vtrim8 trim8_source 0 {vdd}
rtrim0 trim0_source trim0 50
rtrim1 trim1_source trim1 50
rtrim2 trim2_source trim2 50
rtrim3 trim3_source trim3 50
rtrim4 trim4_source trim4 50
rtrim5 trim5_source trim5 50
rtrim6 trim6_source trim6 50
rtrim7 trim7_source trim7 50
rtrim8 trim8_source trim8 50

