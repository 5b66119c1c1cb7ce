# Circuit reference at 0.5 MHz broken by the integration

The agree bench first ran the whole circuit through the trim bench's deck, which steps at a 600th of the period below 2 MHz. At 1 MOhm on range 2 (code 19, tt) the trapezoidal rule at ngspice's default trtol read one period of 2478 ns among periods of 1998 ns, so the drift test refused the point. Under gear at the same step the run held eight clean periods, then comparator b's output began to rise with capb at 0.4996 V and the latch stopped halfway (q at 0.86 V) for over 2 us, because gear's damping at 3.3 ns steps holds the latch's unstable balance where the circuit would resolve it within a nanosecond. The trapezoidal rule at the same step with trtol 1 ran nine periods between 1994.7 ns and 1997.2 ns with no slip, so the agree bench passes that method to the trim deck for its points below 2 MHz.
