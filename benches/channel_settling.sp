* Patvel channel settling: two channels in turn through a multiplexer, the hub's buffer and a charge bucket
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/subadc.spice
.include $ROOT/cells/patvel.spice
.include $ROOT/benches/stage_fixture.spice
.options reltol=1e-4 method=gear klu

* hub's buffer and charge bucket, a side
.param buffer_hz = 20e6
.param buffer_v_per_us = 20
.param buffer_ohm = 50
.param bucket_ohm = 100
.param buffer_core_farad = 1e-12

* channels: +0.8 V and -0.8 V differential about 0.9 V, each behind 100 ohm
vchannel_a_p channel_a_p 0 1.3
vchannel_a_n channel_a_n 0 0.5
vchannel_b_p channel_b_p 0 0.5
vchannel_b_n channel_b_n 0 1.3
rchannel_a_p channel_a_p mux_a_p 100
rchannel_a_n channel_a_n mux_a_n 100
rchannel_b_p channel_b_p mux_b_p 100
rchannel_b_n channel_b_n mux_b_n 100

* multiplexer selects, channel a in even conversions and b in odd ones
* The old channel opens from 490 ns, 3.5 ns after phi1a falls, and the new one closes from 492 ns,
* so the pins move only once the hold and the sampling switches are off.
vselect_a select_a_source 0 pulse({vdd} 0 490n 1n 1n 1001n 2u)
vselect_a_b select_a_b_source 0 pulse(0 {vdd} 490n 1n 1n 1001n 2u)
vselect_b select_b_source 0 pulse(0 {vdd} 492n 1n 1n 997n 2u)
vselect_b_b select_b_b_source 0 pulse({vdd} 0 492n 1n 1n 997n 2u)
rselect_a select_a_source select_a 50
rselect_a_b select_a_b_source select_a_b 50
rselect_b select_b_source select_b 50
rselect_b_b select_b_b_source select_b_b 50

* multiplexer
xmux_a_p mux_a_p buffer_in_p select_a select_a_b vdd 0 tgate
xmux_b_p mux_b_p buffer_in_p select_b select_b_b vdd 0 tgate
xmux_a_n mux_a_n buffer_in_n select_a select_a_b vdd 0 tgate
xmux_b_n mux_b_n buffer_in_n select_b select_b_b vdd 0 tgate

* hub's buffer: unity gain, one pole, slew-limited, output resistance
* A tanh transconductor into the core capacitor gives the pole and the slew limit in one element.
cbuffer_in_p buffer_in_p 0 0.3p
cbuffer_in_n buffer_in_n 0 0.3p
bbuffer_p 0 buffer_core_p i = {buffer_v_per_us * 1e6 * buffer_core_farad}
+ * tanh((v(buffer_in_p) - v(buffer_core_p)) * {2 * pi * buffer_hz / (buffer_v_per_us * 1e6)})
bbuffer_n 0 buffer_core_n i = {buffer_v_per_us * 1e6 * buffer_core_farad}
+ * tanh((v(buffer_in_n) - v(buffer_core_n)) * {2 * pi * buffer_hz / (buffer_v_per_us * 1e6)})
cbuffer_core_p buffer_core_p 0 {buffer_core_farad}
cbuffer_core_n buffer_core_n 0 {buffer_core_farad}
ebuffer_p buffer_out_p 0 buffer_core_p 0 1
ebuffer_n buffer_out_n 0 buffer_core_n 0 1
rbuffer_p buffer_out_p drive_p {buffer_ohm}
rbuffer_n buffer_out_n drive_n {buffer_ohm}

* charge bucket: series resistor, 20 pF of MIM at the pin
rbucket_p drive_p inp {bucket_ohm}
rbucket_n drive_n inn {bucket_ohm}
xcbucket_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xcbucket_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* written by benches/residue_inputs.py --channel: the next stage's code from the ideal residues of channels at +800 and -800 mV in turn, 10 us
vnext_up next_up 0 pwl
+ 0n 0 995n 0 996n {vdd} 1995n {vdd} 1996n 0 2995n 0
+ 2996n {vdd} 3995n {vdd} 3996n 0 4995n 0 4996n {vdd} 5995n {vdd}
+ 5996n 0 6995n 0 6996n {vdd} 7995n {vdd} 7996n 0 8995n 0
+ 8996n {vdd} 10000n {vdd}
vnext_up_b next_up_b 0 pwl
+ 0n {vdd} 995n {vdd} 996n 0 1995n 0 1996n {vdd} 2995n {vdd}
+ 2996n 0 3995n 0 3996n {vdd} 4995n {vdd} 4996n 0 5995n 0
+ 5996n {vdd} 6995n {vdd} 6996n 0 7995n 0 7996n {vdd} 8995n {vdd}
+ 8996n 0 10000n 0
vnext_mid next_mid 0 pwl
+ 0n {vdd} 995n {vdd} 996n 0 10000n 0
vnext_mid_b next_mid_b 0 pwl
+ 0n 0 995n 0 996n {vdd} 10000n {vdd}
vnext_down next_down 0 pwl
+ 0n 0 1995n 0 1996n {vdd} 2995n {vdd} 2996n 0 3995n 0
+ 3996n {vdd} 4995n {vdd} 4996n 0 5995n 0 5996n {vdd} 6995n {vdd}
+ 6996n 0 7995n 0 7996n {vdd} 8995n {vdd} 8996n 0 10000n 0
vnext_down_b next_down_b 0 pwl
+ 0n {vdd} 1995n {vdd} 1996n 0 2995n 0 2996n {vdd} 3995n {vdd}
+ 3996n 0 4995n 0 4996n {vdd} 5995n {vdd} 5996n 0 6995n 0
+ 6996n {vdd} 7995n {vdd} 7996n 0 8995n 0 8996n {vdd} 10000n {vdd}

* top plates for the charge that the units keep (note "Channel settling: the sample read inside the top-plate edge")
.save v(vdd) v(phi1a) v(xdut.ck1a) v(xdut.top_p) v(xdut.top_n) v(xdut.xmdac.bottom_p1) v(xdut.xmdac.bottom_n1) v(inp) v(inn)
+ v(channel_a_p) v(channel_a_n) v(channel_b_p) v(channel_b_n) v(select_a) v(select_b)
.control
tran 1n 10u 0 5n
write channel.raw v(vdd) v(phi1a) v(xdut.ck1a) v(xdut.top_p) v(xdut.top_n) v(xdut.xmdac.bottom_p1) v(xdut.xmdac.bottom_n1) v(inp) v(inn) v(channel_a_p) v(channel_a_n) v(channel_b_p) v(channel_b_n) v(select_a) v(select_b)
.endc
.end
