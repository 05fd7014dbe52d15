# OTA: noise estimate 3 % under its limit

With 1.2 pF Miller capacitors the noise estimate at 85 C read 106.6 uV at ff_hot against
110 uV: 75.7 uV from the OTA and 75.0 uV of sampling kT/C. The kT/C share is fixed by the
sampling capacitance, so the OTA must stay under 66 uV for a 100 uV total. Extraction adds
top-plate capacitance, which lowers the feedback factor and raises the OTA's share, so we
wanted that margin on the schematic.

The first stage's integrated noise goes as kT/(beta Cc), so the lever is the compensation
capacitance, not the pair's gm. With 1.8 pF the total read 99.9 uV at ff_hot, and with 2.4 pF
it reads 96.6 uV. The breakdown at ff_hot (input-referred, .noise in phase 2):

| source | 1.2 pF | 1.8 pF | 2.4 pF |
|---|---|---|---|
| input pair | | 36.3 uV | 31.7 uV |
| first-stage loads | | 21.8 uV | 19.1 uV |
| second stages | 40 uV | 37.9 uV | 36.8 uV |
| nulling resistors | | 16.5 uV | 16.9 uV |
| whole OTA | 75.7 uV | 66.0 uV | 61.0 uV |
| total with kT/C | 106.6 uV | 99.9 uV | 96.6 uV |

The second stages barely move with Cc. Their noise is that of the output node beyond the loop
bandwidth, near kT/C of the load, and 32 of their 37 uV come from the NMOS drivers. We left
them as they are.

The crossover falls from 5.5 to 4.2 MHz at ss_hot, and the phase margin rises to 85 to 88 deg.
The residue at +0.9 V and -0.9 V held inputs is within 0.9 mV of its final value 220 to 256 ns
into the 485 ns phase at tt and 268 to 316 ns at ss_hot, and the residue error is 0.0142 %FS
at tt and 0.0087 %FS at ss_hot. All figures are from the schematic, one corner a run.
