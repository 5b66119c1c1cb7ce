# Runt swap with the cascoded comparator

A comparator with cascoded second-stage mirrors and an output copy held at the mirror's level met the trip-point supply shift at every corner (0.24 to 1.18 mV in the timer block bench) and cut the whole circuit's supply shift at ff_hot from 1.4% to 0.06%. In the trim bench at ss_cold it failed at 10 kOhm on range 0 (0.5 MHz, 0.5 mV/ns on the capacitor). In about one swap of five the comparator output r rose only to about 0.48 V, which started the phase logic without flipping the latch. The charging capacitor was partly reset from 0.497 V to 0.345 V and then charged again, so that period read 997 ns and the next 1380 ns against 1979 ns.

The cause is the handover between a slow comparator edge and a latch input sized to switch early. With no hysteresis the partial reset pulls the comparator back below its threshold before the latch completes. The timer keeps the earlier comparator until a version with hysteresis or a regenerative output stage passes the trim bench at every corner, so the supply shift at ff_hot is still open.

The comparator in the cell now decides in a chain of balanced copies with a current-limited hold at its output (note "Slow comparator chain"), and the whole circuit at ss_cold, 10 kOhm on range 0 and trim code 25 ran 16 periods without a runt.
