# Model bench: slew rate read from the switching kick

The first model bench took the slew rate as the steepest slope of the
differential output over the whole amplification phase. In the CI run of
commit 039df53 it read 0.12 V/ns at tt and 0.043 V/ns at ff_hot. Those slopes
came from the first 0.2 ns of the phase, where the phase-2 switches close and
the output jumps by tens of millivolts. In that run's step waveforms the output
then moves at about 0.017 V/ns, from 10 ns into the phase until it settles.

The bench now reads the slope over 5 ns spans, starting 10 ns into the phase
(measure/model.py, SLEW_SKIP and SLEW_SPAN). The same waveforms then read
0.014 to 0.021 V/ns at every corner. The test step in tests/test_model.py has
a 2 ns kick at its start, which the old reading would have taken as the slew
rate. Agreement did not change (0.0049 to 0.0107 % FS), because both the model
and the stage have settled by the read.

The settling time constant had the same kind of error. It was measured
against the value at the read, which the next stage's top plate kicks by
0.23 mV at tt, so it is now taken 5 ns before the read.
