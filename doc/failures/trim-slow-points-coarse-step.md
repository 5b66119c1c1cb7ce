# Slow trim points at a 200th of the period

With every trim point capped at a 200th of its period at reltol 1e-4, and trtol 1 below 2 MHz only, the trim bench passed at tt but missed two band ends at ss_cold (12.5 kOhm on range 0 and 1.25 MOhm on range 2, 0.4 MHz, drifts of 0.183% and 0.187%) and stopped at ff_hot on the linearity point at 100 kOhm on range 1 (0.5 MHz, drift 0.301%). At 0.4 MHz that cap is 12.5 ns, and single periods read up to 15 ns short or long among periods of about 2460 ns, which is the early or late swap met before at the default tolerances. At ff_hot the points above 2 MHz, at trtol 7 and a cap near 0.8 ns, also scattered from period to period by up to 0.14%.

The 12.5 kOhm point on range 0 at ff_hot (code 11) was rerun from its own deck. At trtol 1 a 6 ns cap still read periods of 2463.7 to 2475.1 ns, and a 3 ns cap read 2473.10 to 2473.18 ns. The 6 MHz point on range 1 read 167.83 to 167.86 ns at trtol 1 against 167.65 to 167.89 ns at trtol 7. Every point now runs at trtol 1 with its step capped at a 200th of the period and at 3 ns.
