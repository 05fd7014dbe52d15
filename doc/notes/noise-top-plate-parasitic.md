# Noise: the kT/C term left out the top-plate parasitic

The noise bench took the sampling kT/C as 2kT/Cs with Cs the four 0.5 pF
units of a side alone. When the top-plate switch opens, though, the top plate
samples kT on everything that hangs on it: the units, the 10 fF wire of
cells/mdac.spice, the switch's own junction and overlap, and the OTA's input.
Charge conservation in phase 2 hands that whole noise charge to the feedback
unit, while the signal only comes through Cs, so the input-referred term is
2kT (Cs + Cp)/Cs².

## Cause

The bench read Cs from a copy of the four units and had nothing that could
read Cp, so the parasitic was left out.

## Fix

The bench now carries a phase-1 copy of the MDAC and the OTA with their own
bias and input, held as they are just after the top plates open: inputs
through the sampling switches, top-plate switches off, outputs and first stage
shorted. An AC current into its top plates reads Cs + Cp, and the bench prints
Cp as ctop_pf. The copy does not move the phase-2 noise (ota_uv 61.1828 uV at
tt, against 61.1826 uV without it in the CI run).

`signoff sim` of the noise bench of commit 60db102 at 85 C, OTA core and CMFB
extracted, gave these figures (the old kT/C from the CI run of commit
573989d):

| Corner | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| ctop_pf | 0.325 | 0.328 | 0.328 | 0.323 | 0.336 |
| ktc_uv before | 70.3 | 66.2 | 66.2 | 75.0 | 66.2 |
| ktc_uv | 75.8 | 70.8 | 70.8 | 81.6 | 71.0 |
| input_uv | 97.4 | 94.2 | 94.2 | 103.5 | 93.6 |

Cp is about 16 % of Cs (18 % at ff_hot, where the MIM units are smallest), so
the kT/C term rises by 7 to 9 %. The noise row still holds, with 6.5 uV to
spare at ff_hot against 11.6 uV before, but ff_hot is now above the design
target of 100 uV in item L2 of the design review. Larger sampling units, a
smaller input pair or a quieter OTA would bring it back, and none of them has
been tried yet.
