# Model: residue memory of the last cycle

The first model fitted four figures to the amplification step run (offset, input gain, DAC
gain and a cubic term). On the model bench at tt (`signoff sim signoff/patvel.toml model
--corner tt`, extracted OTA core and CMFB, commit 02c524e with measure/model.py uncommitted)
it agreed with the stage within 0.0167 % FS, under the 0.02 % FS row but with little margin.
The fit itself left 0.21 mV on the step run.

The worst inputs were the ones that follow a full-scale residue. The stage read 0.30 mV low
at -642.5 mV, which comes right after -0.9 V, and 0.22 mV high at +0.9 V, which comes after
0 V. The stage keeps a share of the last residue through the phase-1 reset. A fifth term,
memory times the previous residue, fits the step run within 0.048 mV and comes out at
3.1e-4, close to the 2.0e-4 that the same fit gives on the stage's own held inputs. We did
not trace which node holds the charge.

With the memory term the same tt run replays at 0.0082 % FS (the files of that run, refitted
and run through the model again, not a new simulation). The model keeps the term, and the
step run sets it at every corner.

The node that holds the charge is traced in the note "Residue memory: the Miller capacitors carry
the last residue through phase 1".
