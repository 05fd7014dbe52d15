* Noise of the amplification network
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice

* supply, references and bias current
vdd vdd 0 {vdd}
.include $ROOT/benches/references.spice
vin in_s 0 dc 0.9 ac 1
iref vdd ibias 10u
xbias ibias vcmi vbt vbp vbpc vbnc vcp vbn1 vrep vdd 0 bias

* static phase-2 controls, D = 0
vhigh high 0 {vdd}
vlow low 0 0
rck1 low ck1 50
rck1b high ck1_b 50
rck1a low ck1a 50
rck2 high ck2 50
rck2b low ck2_b 50
rsel_off low sel_off 50
rsel_offb high sel_off_b 50
rsel_on high sel_on 50
rsel_onb low sel_on_b 50
rck1_cmfb low ck1_cmfb 50
rck1b_cmfb high ck1_b_cmfb 50
rck2_cmfb high ck2_cmfb 50
rck2b_cmfb low ck2_b_cmfb 50

* offset trim at mid-code
rtrim0 low trim0 50
rtrim1 low trim1 50
rtrim2 low trim2 50
rtrim3 low trim3 50
rtrim4 low trim4 50
rtrim5 low trim5 50
rtrim6 low trim6 50
rtrim7 low trim7 50
rtrim8 high trim8 50

* network held in phase 2
rinp in_s inp 50
rinn in_s inn 50
xmdac inp inn top_p top_n outp outn refp refc refn ladder_top ladder_bottom vcmi ck1 ck1_b ck1a ck2 ck2_b
+ sel_off sel_off_b sel_off sel_off_b sel_on sel_on_b sel_off sel_off_b sel_off sel_off_b sel_on sel_on_b
+ sel_off sel_off_b sel_off sel_off_b sel_on sel_on_b vdd 0 mdac
xload_p outp load_p high low vdd 0 tgate
xload_n outn load_n high low vdd 0 tgate
xcl_p load_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n load_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* OTA
xota top_n top_p outp outn ck1_cmfb ck1_b_cmfb ck2_cmfb ck2_b_cmfb refc vbt vbp vbpc vbnc vcp vbn1 vrep ladder_top ladder_bottom
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 ota

* DC paths of the floating nodes, as in the loop bench, here into the OTA's own CMFB nodes
btop_p top_p_dc 0 v = v(ladder_bottom) + (v(ladder_top) - v(ladder_bottom))/6 + 0.22*(v(outp) - v(refc))
btop_n top_n_dc 0 v = v(ladder_bottom) + (v(ladder_top) - v(ladder_bottom))/6 + 0.22*(v(outn) - v(refc))
bcmo cmo_dc 0 v = (v(outp) + v(outn))/2 + v(vbp) - v(refc)
bcm1 cm1_dc 0 v = (v(xota.o1p) + v(xota.o1n))/2 + v(vbn1) - v(vrep)
ltop_p top_p_dc top_p 1G
ltop_n top_n_dc top_n 1G
lcmo cmo_dc xota.cmo 1G
lcm1 cm1_dc xota.cm1 1G

* sampling capacitance at this corner: four units as in the MDAC, read by an AC current
xcs1 csample 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs2 csample 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs3 csample 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs4 csample 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
isample 0 csample dc 0 ac 1
rsample csample 0 1G
xcwitness_probe witness_probe 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
iwitness_probe 0 witness_probe dc 0 ac 1
rwitness_probe witness_probe 0 1G
btemp temp_c 0 v = temper

* phase-1 copy with its own bias and input, for the capacitance that each top plate samples on
* At the end of sampling a top plate carries its four units, the 10 fF wire of cells/mdac.spice,
* the junction and overlap of its opened switch and the OTA's input, which here is shorted as
* in phase 1. The top plates hold their level through 1 Gohm, far above their 70 kohm at 1 MHz.
iref_s vdd ibias_s 10u
xbias_s ibias_s vcmi_s vbt_s vbp_s vbpc_s vbnc_s vcp_s vbn1_s vrep_s vdd 0 bias
vin_s in_sample 0 0.9
xmdac_s in_sample in_sample top_p_s top_n_s outp_s outn_s refp refc refn ladder_top ladder_bottom vcmi_s
+ high low low low high
+ sel_off sel_off_b sel_off sel_off_b sel_off sel_off_b sel_off sel_off_b sel_off sel_off_b sel_off sel_off_b
+ sel_off sel_off_b sel_off sel_off_b sel_off sel_off_b vdd 0 mdac
xota_s top_n_s top_p_s outp_s outn_s high low low high refc vbt_s vbp_s vbpc_s vbnc_s vcp_s vbn1_s vrep_s
+ ladder_top ladder_bottom trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0 ota
rtop_p_s top_p_s vcmi_s 1G
rtop_n_s top_n_s vcmi_s 1G
bcmo_s cmo_dc_s 0 v = (v(outp_s) + v(outn_s))/2 + v(vbp_s) - v(refc)
bcm1_s cm1_dc_s 0 v = (v(xota_s.o1p) + v(xota_s.o1n))/2 + v(vbn1_s) - v(vrep_s)
lcmo_s cmo_dc_s xota_s.cmo 1G
lcm1_s cm1_dc_s xota_s.cm1 1G
itop_p_s 0 top_p_s dc 0 ac 1
itop_n_s 0 top_n_s dc 0 ac 1 180

* witness: a kit poly resistor into a kit capacitor, whose noise must come out near kT/C
vwitness witness_source 0 dc 0.9 ac 0
xrwitness witness_source witness 0 sky130_fd_pr__res_high_po w=1.41 l=4
xcwitness witness 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
op
let temp_k = v(temp_c) + 273.15
echo "out_op_p_v = $&v(outp)"
echo "out_op_n_v = $&v(outn)"

* output noise from 1 Hz to 1 GHz, so 1/f noise and the whole loop band are inside
noise v(outp,outn) vin dec 20 1 1g 1
let onoise = onoise_total

* The drawn core is simulated as extracted, where devices are renumbered, so the
* breakdown by device is only in the schematic runs of doc/notes/ota-noise-margin.md.
noise v(witness) vwitness dec 20 1 1g 1
let witness = onoise_total

* sampling capacitance and top-plate parasitic per side
ac lin 1 1meg 1meg
let cside = 1/(2*pi*1e6*mag(v(csample)))
let csample_pf = 1e12*cside
let ctop = 1/(2*pi*1e6*mag((v(top_p_s) - v(top_n_s))/2)) - cside
let ctop_pf = 1e12*ctop
let cside_witness = 1/(2*pi*1e6*mag(v(witness_probe)))

* input-referred: output noise over the closed-loop gain of 4, plus differential kT/C
* The top plate samples kT on its units and its parasitic together, and only the units' share
* of that charge is signal, so the term is 2kT (cside + ctop)/cside^2.
let kb = 1.380649e-23
let ota_uv = 1e6*noise2.onoise/4
let ktc_uv = 1e6*sqrt(2*kb*op1.temp_k*(cside + ctop))/cside
let input_uv = sqrt(ota_uv^2 + ktc_uv^2)
let witness_uv = 1e6*noise4.witness
let witness_ktc_uv = 1e6*sqrt(kb*op1.temp_k/cside_witness)
echo "note: estimate from .noise in phase 2 plus the sampling kT/C; ngspice has no periodic noise analysis"
echo "csample_pf = $&csample_pf"
echo "ctop_pf = $&ctop_pf"
echo "witness_uv = $&witness_uv"
echo "witness_ktc_uv = $&witness_ktc_uv"
echo "ota_uv = $&ota_uv"
echo "ktc_uv = $&ktc_uv"
let valid = 1
if abs(witness_uv/witness_ktc_uv - 1) >= 0.1
  echo "note: the witness poly resistor's noise is not kT/C, so the estimate is void"
  let valid = 0
end
if ctop <= 0
  echo "note: the phase-1 copy reads no top-plate parasitic, so the estimate is void"
  let valid = 0
end
if valid > 0
  echo "input_uv = $&input_uv"
end
.endc
.end
