* Core of the OTA: first stage, second stages and Miller compensation
* Mirrored devices use fingers as wide as their replica in the bias cell, because a narrower
* single replica runs about 7 % off in current density and shifts both common modes. The NMOS
* loads and cascodes are the exception: they have four fingers each for their common-centroid
* quads, and at the same bias the kit model gives their 9 and 2.5 um fingers 0.3 % and 1.3 % less
* current per um than the replica's 12 and 3.33 um.
.subckt ota_core inp inn outp outn o1p o1n cmo cm1 dp dn vbt vbpc vbnc vcp vdd vss

* tail, about 50 uA
* L = 2 for output resistance; six fingers, each a copy of the L = 2 unit in the bias cell
xp_tail tail_mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=2 nf=6 ad=104.4 as=104.4 pd=720.58 ps=720.58
* The cascode keeps the top-plate common mode, which follows the output in phase 2, from moving
* the tail current. That path closes a positive loop around the first-stage common mode, and it
* must stay well under one (see doc/notes/ota-tail-cascode.md), so both tail devices are long.
* pfet_01v8 rather than lvt: three times the gm/gds at 0.2 V of vds; gm/ID 15, vdsat 0.1 V
xp_tailc tail vbpc tail_mid vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=6 ad=43.5 as=43.5 pd=300.58 ps=300.58

* input pair
* lvt for headroom at 0.6 V input CM; gm/ID 14.5, 100 um2 each, about 0.26 pF of gate
* L = 1 rather than 0.7: at fs_hot the pair and its cascode share about 0.42 V, and the
* shorter pair's output resistance cost 4 dB of gain there.
* The well is on vdd. Its body effect lifts the tail by about 40 mV, which the pair and its
* cascode need at fs_hot; the tail stack gets it back from the wide-swing bias.
xp_inp dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xp_inn dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* PMOS cascodes, each in its own well
* L = 2 for output resistance at the 0.2 V of vds left at fs_hot, where an L = 1 cascode
* gave a gm/gds of 11; twice as wide to keep vdsat near 0.13 V. The bias sets the pair's vds
* and this device takes the rest of the room.
xp_cp o1p vcp dp dp sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=8 ad=69.6 as=69.6 pd=480.58 ps=480.58
xp_cn o1n vcp dn dn sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=8 ad=69.6 as=69.6 pd=480.58 ps=480.58

* NMOS cascodes
* gm/ID 15, vdsat 0.11 V, so the first-stage node can sit as low as 0.5 V
xn_cp o1p vbnc sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_cn o1n vbnc sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS loads, driven by the first-stage CMFB
* The 6.5 kohm degeneration divides their noise current by about 3, and the loads would otherwise
* be the largest noise source of the stage.
* gm/ID 16 at L = 2 so 0.19 V of vds over 0.11 V of vdsat is left above the 0.17 V drop
xn_lp sp cm1 degp vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
* 6.5 kohm, 0.17 V at 25 uA. 2.85 um wide, 16 times the area of the narrowest that
* gives this value: their current mismatch moves as dI/gm over temperature, which no
* gm-tracking trim follows, so it is kept near 0.3 % by area. Each is two 26 um segments, drawn
* interleaved with the other side's, and the bias replicas use the same segment because every
* segment adds a head resistance of about 115 ohm.
xr_dpa degp midp vss sky130_fd_pr__res_high_po w=2.85 l=26
xr_dpb midp vss vss sky130_fd_pr__res_high_po w=2.85 l=26
xn_ln sn cm1 degn vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xr_dna degn midn vss sky130_fd_pr__res_high_po w=2.85 l=26
xr_dnb midn vss vss sky130_fd_pr__res_high_po w=2.85 l=26

* second stages, about 80 uA each
* gm/ID about 20 and gm 1.2 mS at tt with the output at +0.45 V, which keeps the output pole
* well above the loop crossover
* W = 160 lowers the first-stage node by about 40 mV at the same current, room that the PMOS
* half of the first stage needs at fs_hot and the NMOS half can spare
xn_2p outp o1p vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=320.58 ps=320.58
xn_2n outn o1n vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=320.58 ps=320.58
* eight units of the bias reference; L = 0.5 keeps the gate load on cmo small for CM recovery
xp_2p outp cmo vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
xp_2n outn cmo vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=17.4 as=17.4 pd=120.6 ps=120.6

* Miller compensation
* 1.2 kohm, just above 1/gm of the second stage, so the zero stays in the left half plane
xr_zp o1p zp vss sky130_fd_pr__res_high_po w=1.41 l=4
xr_zn o1n zn vss sky130_fd_pr__res_high_po w=1.41 l=4
* 2.4 pF: the first stage's integrated noise goes as kT/(beta Cc), so the capacitance,
* not the pair's gm, sets it; the crossover falls to 4 MHz at ss_hot, still 10 tau in 400 ns
* Drawn as four units of 17.15 um a side, which keep the 2.405 pF of one 34.49 um plate at the
* typical corner with their longer edge counted in, and stay within 1 % of it at both cap corners.
xc_cp1 zp outp sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
xc_cp2 zp outp sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
xc_cp3 zp outp sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
xc_cp4 zp outp sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
xc_cn1 zn outn sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
xc_cn2 zn outn sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
xc_cn3 zn outn sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
xc_cn4 zn outn sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
.ends ota_core
