# OTA floorplan: the inputs first ran past the trim

The first floorplan put the trim under ota_core, facing the core's bottom
edge, where dp, dn, vbt and vbpc have their pins. The OTA's inputs and the
bias lines vbnc and vcp leave the same edge, so they had to run past the
trim's estimated 198 um to leave the OTA. That put 17.5 fF on each summing
node (inp, inn) and 35 fF on vcp, on top of the 10 fF of top-plate wiring
that cells/mdac.spice already carries, and it lowers the feedback factor.

The trim now sits beside the core, and a channel under the core takes dp, dn,
vbt and vbpc to it, one track each with a vss shield between tracks. The
inputs leave the core's bottom edge straight down, with 0.96 fF each inside
the OTA. The loads of the first placement were never committed.
