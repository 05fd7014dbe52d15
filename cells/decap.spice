* Supply decoupling of the stage, damped
.subckt decap vdd vss

* 100 pF: the largest clock edge, phi1 rising, closes the sampling switches and resets the
* six comparators. It draws up to 1.4 pC, 14 mV on 100 pF. NMOS gates in inversion give
* 7.9 fF/um2, four times the density of MIM.
xcap vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=128

* 4.6 ohm, near sqrt(L/C) of 2 nH of package loop with 100 pF, for a Q near 1
xdamp vdd gate vss sky130_fd_pr__res_high_po w=5.73 l=1 m=28
.ends decap
