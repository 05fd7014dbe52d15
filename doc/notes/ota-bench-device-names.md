# Loop and noise benches on the extracted core

Once ota_core and ota_cmfb carried their layout, the loop bench stopped with "no such device or
model name m.xcore.xp_inp..." and voided the run. The extracted netlist keeps the schematic's net
names but numbers its devices, so every probe of a device's vds, vdsat or current, and every
per-device noise term, failed.

The loop bench now prints first-stage levels read from nets (tail, drains, first-stage nodes,
load drains) in place of the device margins and currents. The noise bench no longer splits the
output noise by device, and its check that res_high_po makes noise reads a bias-cell resistor,
which stays schematic. The device margins and the noise split can still be read from a schematic
run by adding the probes to a local copy of the bench.
