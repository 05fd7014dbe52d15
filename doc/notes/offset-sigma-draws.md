# Offset sigma: 1.21 or 1.77 mV from the same circuit

offset_sigma read 1.21 mV over 30 seeds in the CI run of commit 573989d and
1.77 mV in the CI run of commit b6eabf3, against its 1.95 mV bound. Between the
two, the OTA operating-point fixture of the offset bench took the hub's
reference buffer (benches/references.spice: 100 ohm and 50 pF of MIM at each
reference and ladder pin).

`signoff sim signoff/patvel.toml offset --corner tt --samples 30` on scratch
copies of commit 85312be, extracted OTA core and CMFB:

| Fixture | offset_sigma |
|---|---|
| 10 ohm and 1 nF (ideal capacitor), as before | 1.208 mV |
| 100 ohm and 50 pF as an ideal capacitor | 1.208 mV |
| 100 ohm and 50 pF of kit MIM, as committed | 1.77 mV (CI run) |

The resistance does not move the offset. The kit MIM capacitors carry
mismatch of their own, and with five more devices in the netlist each seed
draws a different set of values for the OTA's devices, so the two figures
are two samples of 30 from the same circuit. Their distance (about 46 %)
is more than the roughly 13 % standard error of a sigma from 30 samples
would suggest, so the true spread may lie between them. Both are under the
bound, but the bound now has about 10 % of room on the present draw. The
trim range (at least 4.5 times the bound) holds either way. A larger sample
outside CI (100 or more seeds) would settle the figure. It was not run in
this session.
