* Threshold ladder, 16 res_high_po units between its own reference pins, MIM tap decoupling
.subckt ladder ladder_top ladder_bottom tap_p5 tap_p3 tap_p1 middle tap_n1 tap_n3 tap_n5 vss

* unit resistors, 1.41/6.9: 1.87 kohm each at tt (325 ohm/sq body plus head),
* so 16 units draw 30 uA from 0.9 V; the kit's mismatch gives 0.7 % a unit,
* about 2 mV at the outer taps
xr01 ladder_top u01 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr02 u01 u02 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr03 u02 tap_p5 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr04 tap_p5 u04 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr05 u04 tap_p3 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr06 tap_p3 u06 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr07 u06 tap_p1 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr08 tap_p1 middle vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr09 middle tap_n1 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr10 tap_n1 u10 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr11 u10 tap_n3 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr12 tap_n3 u12 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr13 u12 tap_n5 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr14 tap_n5 u14 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr15 u14 u15 vss sky130_fd_pr__res_high_po w=1.41 l=6.9
xr16 u15 ladder_bottom vss sky130_fd_pr__res_high_po w=1.41 l=6.9

* tap decoupling, 1.5 pF each (27.4 um square)
* 1.5 pF, a third of each held input node in the sub-ADC: a tap carries the gates of
* two comparators and a held node those of six, so the gate kick sags both alike
xc_p5 tap_p5 vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xc_p3 tap_p3 vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xc_p1 tap_p1 vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xc_n1 tap_n1 vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xc_n3 tap_n3 vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xc_n5 tap_n5 vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
.ends ladder
