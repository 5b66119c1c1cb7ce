# Slow points read a ramp early or late

At ss_cold the trim bench read one period of 3995 ns among periods of 2497 ns at 12.5 MOhm on range 3 (code 26), so that band point gave no reading. Under mismatch at tt, the point at 1 MOhm on range 2 (seed 2) read a period of 1075 ns followed by one of 2241 ns among periods of 1988 ns, the point at 31.6 kOhm on range 1 (seed 6) read one period of 2.7 ns, a double edge on osc, and other seeds' points at 0.5 MHz scattered by 0.11% to 0.12% between the halves of their reading. Every one of these points ran the trapezoidal rule at a 600th of the period (1.06 ns at 1.58 MHz, 3.3 ns at 0.5 MHz, 4.2 ns at 0.4 MHz), where the rule can pass over the comparator's snap.

Each case was rerun from its own deck in plain ngspice.

| case | trapezoidal, bench step | trapezoidal, 1 ns (0.25 ns at 1.58 MHz) | gear, bench step | trapezoidal with trtol 1, bench step |
|---|---|---|---|---|
| 12.5 MOhm, range 3, ss_cold | one long period | 17 periods, 2495 to 2504 ns | 17 periods, 2494 to 2504 ns | 17 periods, 2491 to 2503 ns |
| 1 MOhm, range 2, tt, seed 2 | early swap | 9 periods, 1987.3 to 1987.5 ns | 9 periods, 1984.7 to 1985.7 ns | early swap |
| 31.6 kOhm, range 1, tt, seed 6 | double edge | 10 periods, 641.7 to 641.9 ns | 10 periods, 639.7 to 641.6 ns | 10 periods, 641.5 to 641.9 ns |

Gear was tried first for every point below 2 MHz. In a mismatch run under that rule, several seeds still stopped on a drift of up to 28%, and at 1 MOhm on range 2 at tt (code 19) gear held the latch half set, with q at 0.86 V, for over 2 us. Points below 2 MHz now keep the trapezoidal rule with trtol 1 and a step of at most 1 ns, the one setting under which every case above ran clean in at least one of its parts. Points above 2 MHz keep a 1500th of the period.

Under the 1 ns rule, the clean-clone CI run read every band end at every corner (12.5 MOhm on range 3 at ss_cold at +1.006%), and the mismatch record ran its 16 seeds with no point stopped on drift.
