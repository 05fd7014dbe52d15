# Sub-ADC: gate kick from the common source

With a 4/0.15 tail switch and 8/0.5 lvt input devices, the outer thresholds
sat 54 mV and the middle ones 37 mV beyond their ideal values (away from zero)
at tt. When the strobe pulls the common source down, every input device that is
on takes channel charge from its gate. At an outer threshold one input and one tap carry the strong
devices. The input sags through its 100 ohm driver while the 1 pF tap sags by
the charge of two gates, and the two sags do not match. Halving the input width
brought the errors down to 33 and 20 mV, which confirmed the cause.

The tail is now a weak 1/0.5 device, which spreads the kick over about a
nanosecond and lengthens integration. The input sag is then averaged out and the
tap sag is left. Tap decoupling of 1 pF left up to +10 mV and 2 pF up to -10 mV,
so 1.5 pF was chosen. Note that this balance depends on the driver impedance of
inp and inn, which is 100 ohm in the threshold bench.

The common source also floated up by leakage during reset, so the threshold
moved with the reset time. A small pfet now precharges it to vdd with the other
reset devices.

Later the balance against the driver proved too narrow, and the comparators
now see held input nodes instead (see subadc-driver-kick.md).
