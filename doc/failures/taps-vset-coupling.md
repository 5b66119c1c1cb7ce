# Film loop oscillation through vset

The trim bench's first linearity point (1 kOhm on range 0 at tt) never settled. Its periods wandered by several percent, and the pin swung from 49 mV down to 2 mV at about 3.3 MHz, growing from the first microsecond. The loop bench had printed 75 degrees at the same point, because it drives vset through a series source and so holds that node in its own measurement.

The OTA's 240/2 input device couples the tail node into vset through its gate capacitance, and vset is fed from the string through about 24 kOhm on range 0. Tail, vset and the input pair then form a second path around the film loop, which the loop bench did not see. A 5 pF load on the pass gate or a 10 pF load on vset each removed the oscillation in a plain ngspice run of the same deck. A 10 pF MIM now decouples vset inside the taps cell, which keeps the loop's own compensation unchanged and puts a 0.7 MHz pole on vset, far below the loop's crossover.
