* Reference and ladder pins as the hub's on-chip reference buffer drives them

* 100 ohm buffer output, 50 pF of MIM on each pin (158 um square; an .ac of the kit model at tt gave 49.4 pF at 157 um)
vrefp refp_source 0 1.35
vrefc refc_source 0 0.9
vrefn refn_source 0 0.45
vtop top_source 0 1.35
vbottom bottom_source 0 0.45
rrefp refp_source refp 100
rrefc refc_source refc 100
rrefn refn_source refn 100
rtop top_source ladder_top 100
rbottom bottom_source ladder_bottom 100
xcrefp refp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xcrefc refc 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xcrefn refn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xctop ladder_top 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xcbottom ladder_bottom 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
