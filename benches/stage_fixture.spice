* Bench fixture around patvel: supply, references, clocks and next-stage load

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias_leak ibias 0 100meg

* references, 10 ohm and 1 nF at each pin
vrefp refp_source 0 1.35
vrefc refc_source 0 0.9
vrefn refn_source 0 0.45
vtop top_source 0 1.35
vbottom bottom_source 0 0.45
rrefp refp_source refp 10
rrefc refc_source refc 10
rrefn refn_source refn 10
rtop top_source ladder_top 10
rbottom bottom_source ladder_bottom 10
crefp refp 0 1n
crefc refc 0 1n
crefn refn 0 1n
ctop ladder_top 0 1n
cbottom ladder_bottom 0 1n

* clocks: 1 MHz, 10 ns gaps, advanced phases fall 3 ns early
vphi1 phi1_source 0 pulse(0 {vdd} 0 1n 1n 488n 1u)
vphi1a phi1a_source 0 pulse(0 {vdd} 0 1n 1n 485n 1u)
vphi2 phi2_source 0 pulse(0 {vdd} 500n 1n 1n 488n 1u)
vphi2a phi2a_source 0 pulse(0 {vdd} 500n 1n 1n 485n 1u)
rphi1 phi1_source phi1 50
rphi1a phi1a_source phi1a 50
rphi2 phi2_source phi2 50
rphi2a phi2a_source phi2a 50

* next stage: 1 pF per side, sampled on phi2, top plate opened at phi2a, reset to 0.9 V in phi1
vnext1_b next1_b 0 pulse({vdd} 0 0 1n 1n 488n 1u)
vnext2_b next2_b 0 pulse({vdd} 0 500n 1n 1n 488n 1u)
vnext2a_b next2a_b 0 pulse({vdd} 0 500n 1n 1n 485n 1u)
vnext_cm next_cm 0 0.6
xload_p outp load_p phi2 next2_b vdd 0 tgate
xload_n outn load_n phi2 next2_b vdd 0 tgate
xreset_p load_p refc phi1 next1_b vdd 0 tgate
xreset_n load_n refc phi1 next1_b vdd 0 tgate
xcap_p next_top_p load_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_n next_top_n load_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtop_p next_top_p phi2a next_cm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_n next_top_n phi2a next_cm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* decision pins: a pad and a short wire each
ct1 t1 0 20f
ct2 t2 0 20f
ct3 t3 0 20f
ct4 t4 0 20f
ct5 t5 0 20f
ct6 t6 0 20f

xdut inp inn outp outn refp refc refn ladder_top ladder_bottom ibias phi1 phi1a phi2 phi2a
+ t1 t2 t3 t4 t5 t6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 patvel

