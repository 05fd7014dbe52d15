# Encoder

`encoder.sv` merges the stage's decision with the 10-bit code of the back end.
The stage gives D = (ones in t[6:1]) − 3, from −3 to +3, and the output is
512·(D + 3) + B, so it spans 0 to 4095 with no overflow. Counting ones is also
what the DAC does (see cells/daclogic.spice), so a thermometer code with a
bubble gives the code of the residue that the stage really made.

Every register is clocked on the falling edge of phi2 and reset by rst_n low.
We take t on that edge, not on the rising one, because a comparator that
resolves late can still flip its SR latch just after phi2 rises. By the falling
edge the latch and the DAC have agreed for the whole amplification phase.

## Cycle alignment

Falling edges of phi2 are numbered so that edge n ends the amplification of
sample n (at 988 ns of period n).

| Signal | Sample n |
|---|---|
| t | captured at edge n |
| backend | must be valid at edge n + LATENCY |
| code | valid from just after edge n + LATENCY until edge n + LATENCY + 1 |

LATENCY (default 4) is shared with the back end. The ideal back end of the
benches (`model/backend.sv`) quantises the residue at edge n and shifts it
through LATENCY registers, which meets this table.

## Reset

rst_n clears every register asynchronously, so `code` reads 0 from the first
edge in reset. It may be asserted at any time and must be released while phi1
is high, which is how the flow constrains it.
