# Slow points read a ramp early or late

At ss_cold the trim bench read one period of 3995 ns among periods of 2497 ns at 12.5 MOhm on range 3 (code 26), so that band point gave no reading. Under mismatch at tt (seed 2), the point at 1 MOhm on range 2 read one period of 1075 ns followed by one of 2241 ns among periods of 1988 ns, and other seeds' points at 0.5 MHz scattered by 0.11% to 0.12% between the halves of their reading, so those seeds gave no linearity figure. Every one of these points ran the trapezoidal rule at a 600th of the period, 3.3 ns at 0.5 MHz and 4.2 ns at 0.4 MHz, where the ramp moves the comparator's input by under 2 mV a step and the rule passes over its snap.

Each case was rerun from its own deck, once with the trapezoidal rule at a 1 ns step and once with gear at the bench's step. At 12.5 MOhm on range 3 (ss_cold) both held 17 periods between 2494 ns and 2504 ns with no missed swap. At 1 MOhm on range 2 (tt, seed 2) the 1 ns run held nine periods of 1987.3 ns to 1987.5 ns and the gear run nine of 1984.7 ns to 1985.7 ns. Every point below 2 MHz now runs under gear at the same step, which costs no run time and reads about 0.1% short of the 1 ns trapezoidal runs. Points above 2 MHz keep the trapezoidal rule at a 1500th of the period.
