# Band end at 0.4 MHz read one ramp long

At ss_cold the trim bench read one period of 3995 ns among periods of 2497 ns at 12.5 MOhm on range 3 (code 26), so the band point gave no reading. The deck ran the trapezoidal rule at its usual step of a 600th of the period, 4.2 ns at 0.4 MHz, where the ramp on a capacitor is 0.4 mV/ns and the comparator's first stage moves little within one step. The same point was rerun at ss_cold with the extracted mirror, once with the trapezoidal rule at a 1 ns step and once with gear at the 4.2 ns step. Both held 17 periods between 2494 ns and 2504 ns with no missed swap, so the long period was integration and not the comparator. The band ends now run under gear at the usual step, which reads about 0.1% short of the 1 ns trapezoidal run (2494 ns against 2495 ns to 2497 ns once settled). The linearity points keep the trapezoidal rule, and none of them has missed.
