* One Miller capacitor unit of ota_core
.subckt mim_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
.ends mim_unit
