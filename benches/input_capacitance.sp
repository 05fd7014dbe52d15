* Patvel input capacitance a side in phase 1, from the current into inp and inn at 1 MHz
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/subadc.spice
.include $ROOT/cells/patvel.spice
.include $ROOT/benches/stage_fixture.spice
.options reltol=1e-4

* input at 0 V, with a differential ac drive so that vcmi and the top plates stay still
vsource_p source_p 0 0.9 ac 0.5
vsource_n source_n 0 0.9 ac 0.5 180
rdrive_p source_p inp 100
rdrive_n source_n inn 100
* written by benches/residue_inputs.py --capacitance: the next stage's code from the ideal residue of 0 V, held
vnext_up next_up 0 pwl
+ 0n 0 1000n 0
vnext_up_b next_up_b 0 pwl
+ 0n {vdd} 1000n {vdd}
vnext_mid next_mid 0 pwl
+ 0n {vdd} 1000n {vdd}
vnext_mid_b next_mid_b 0 pwl
+ 0n 0 1000n 0
vnext_down next_down 0 pwl
+ 0n 0 1000n 0
vnext_down_b next_down_b 0 pwl
+ 0n {vdd} 1000n {vdd}

* one sampling unit and one hold unit alone, as in cells/mdac.spice and cells/subadc.spice
vunit_sample unit_sample 0 0 ac 1
vunit_hold unit_hold 0 0 ac 1
xunit_sample unit_sample 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xunit_hold unit_hold 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.control
* phase 1 held: phi1 and phi1a high through the fixture's resistors, phi2 and phi2a low
let held = @vdd[dc]
alter vphi1 dc = $&held
alter vphi1a dc = $&held
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let side_p_pf = imag(-i(vsource_p) / v(inp)) / omega * 1e12
let side_n_pf = imag(-i(vsource_n) / v(inn)) / omega * 1e12
let sampling_pf = 4 * imag(-i(vunit_sample)) / omega * 1e12
let hold_pf = 3 * imag(-i(vunit_hold)) / omega * 1e12
let input_capacitance_pf = side_p_pf
if side_n_pf > side_p_pf
  let input_capacitance_pf = side_n_pf
end
let rest_pf = input_capacitance_pf - sampling_pf - hold_pf
echo "side_p_pf = $&side_p_pf"
echo "side_n_pf = $&side_n_pf"
echo "sampling_units_pf = $&sampling_pf"
echo "hold_pf = $&hold_pf"
echo "switches_gates_wires_pf = $&rest_pf"
echo "input_capacitance_pf = $&input_capacitance_pf"
.endc
.end
