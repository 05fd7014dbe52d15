# Encoder flow: the clock loses its waveform at global routing

constraint.sdc gives phi2 its real waveform, high from 500 to 988 ns. The
stock flow's global route step (scripts/write_ref_sdc.tcl) defines the clock
again from its period alone, so from 5_1_grt.sdc on phi2 falls at 500 ns and
the final reports print that edge. Every register and every port of the
encoder is timed on the falling edge, so no slack moves. A path between the
two edges of phi2, such as a capture on the rising edge, would be timed wrong
after global routing, and we would read it from the synthesis or placement
reports or from an STA run with constraint.sdc.
