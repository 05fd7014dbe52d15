# Model: the early part of the amplification runs ahead of the stage

The model bench now prints the stage's and the model's residue 30 and 60 ns
after phi2a rises for every step of the step run (model bench at tt, schematic
with the extracted OTA core and CMFB, `make model-fault` on commit ddec0cb,
the committed copy). The model settles toward the same final value, but its
early part is too fast:

| Step | Stage at 30 ns | Model at 30 ns | Stage at 60 ns | Model at 60 ns | Both at the read |
|---|---|---|---|---|---|
| 225 mV, code 0 | 338.8 mV | 470.0 mV | 637.1 mV | 737.2 mV | 900.3 mV |
| 900 mV, code +3 | 298.1 mV | 470.0 mV | 614.1 mV | 737.3 mV | 900.5 mV |
| 675 mV, code +3 | −38.3 mV | 0.1 mV | −14.7 mV | 0.2 mV | 0.2 mV |
| 0 V after −0.9 V | 12.9 mV | 0.0 mV | 5.0 mV | 0.1 mV | 0.1 mV |

## Cause

The model slews at slew_v_per_ns from the phase's first instant and then
settles with one time constant. The slew rate is the steepest 5 ns slope from
10 ns into the phase, so it leaves out the first nanoseconds, in which the DAC
and flip switches kick the output and the OTA's second stage takes its swing.
A full-scale residue reached through the DAC (900 mV at code +3) starts
slower still than one reached through the input at code 0, and a zero residue
reached through the DAC (675 mV at +3) swings out by 38 mV before it returns.
None of this reaches the read, where stage and model agree within 0.002 %FS,
and the agreement row is judged there.

## What is done

Nothing in the model is changed. It is fit for the figures read after full
settling (residue, codes, SNDR), and the README says that its timing
parameters are not fitted to the first 60 ns. A fit of the early response
(a start delay and a DAC kick) would need its own row against these reads.
