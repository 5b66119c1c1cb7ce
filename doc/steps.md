# Integration step of the top-level benches

Every top-level transient of the converter runs the trapezoidal rule at reltol 1e-4, with its largest step set to a 200th of the period of its reading and never more than 3 ns. The tight reltol holds the step at a few picoseconds through each comparator and latch edge, and the cap bounds it along the capacitor ramps. The benches below 2 MHz (whole, supply and the demo) and every trim point also run at trtol 1, because at trtol 7 a step near 3 ns scattered the periods and at 0.4 MHz a longer step let a swap come early or late. The trim bench's search through d_cosim keeps its 1 ns step, because the calibration logic reads every edge on its 50 MHz clock, so the savings are in the readings.

| bench | reading | step before | step now | trtol now | length before | length now |
|---|---|---|---|---|---|---|
| whole | 1.36 to 1.70 MHz, code 16, each range at its mid-decade resistor | 0.5 ns | 3 ns | 1 | 6 us a range, 16 us on range 3 | 6 us a range, 12 us on range 3 |
| supply | 1.44 to 1.79 MHz, 3 MOhm on range 3, three supplies | 0.5 ns | 3 ns | 1 | 10 us a supply | unchanged |
| startup | 3.9 to 4.9 MHz, calibrating at 110 kOhm | 0.4 ns | 1 ns | 7 | 16.5 us from each start, 3 us held | unchanged |
| current | about 5 MHz, 1 kOhm on range 0 | 0.3 ns | 1 ns | 7 | 2 us | unchanged |
| trim, points | 0.4 to 6 MHz | a 1500th of the period above 2 MHz, a 600th up to 1 ns below | a 200th of the period up to 3 ns | 1 | 10.5 periods and 0.5 us, on range 3 1.6 us a MOhm | unchanged |
| trim, search | 110 kOhm through the logic | 1 ns | unchanged | 7 | until done | unchanged |
| demo | 1.51 MHz, 316 kOhm on range 2 | 1 ns | 3 ns | 1 | 4 us | 6 us |

Before, every bench ran at ngspice's default reltol 1e-3 and trtol 7, except the trim points below 2 MHz, which ran at trtol 1. Range 3 of the whole bench now runs for the settling that the trim bench allows on range 3 (1.6 us a MOhm) and 10.5 periods, and the demo runs the whole bench's range 2 transient, so that its reading is taken from eight settled periods (failure note "Demo read before the oscillator settled"). The agree bench runs its points through the trim bench's deck and so follows the trim rule. It read an agreement of 0.207% at tt under the new rule, against 0.199% in the last clean-clone CI run. Its cost before was not measured.

The startup and current benches keep trtol 7 at their 1 ns cap. At trtol 1 the startup bench took 88,047 steps at tt (as many as the 92,474 before) against 60,434, and read a period error of 0.017% against 0.027%. The current bench averages the supply current over five periods, which the edge scatter of trtol 7 does not move (213.89 uA at trtol 7 and 213.88 uA at trtol 1, tt), and trtol 1 cost it 57% more steps.

## Choice of the setting

The range 2 transient of the whole bench (316 kOhm, code 16, 6 us, tt) was run in plain ngspice from the demo's deck with its options and step edited. The periods are the eight between its nine rising edges.

| reltol | trtol | step cap | steps | CPU s | periods, ns |
|---|---|---|---|---|---|
| 1e-3 | 7 | 0.5 ns | 12,181 | 27.7 | 660.1 to 661.2, scattered (the whole bench before) |
| 1e-4 | 7 | 1 ns | 7,951 | 23.6 | 661.4 falling to 660.7 |
| 1e-4 | 7 | 3 ns | 3,410 | 9.2 | 656.9 to 661.3, scattered |
| 1e-4 | 3 | 3 ns | 5,041 | 15.5 | 661.5 falling to 660.8 |
| 1e-4 | 1 | 3 ns | 6,434 | 19.0 | 661.5 falling to 660.8 |
| 1e-4 | 1 | 6 ns | 5,539 | 17.9 | 661.5 falling to 660.8 |
| 3e-4 | 1 | 3 ns | 5,026 | 21.2 | 661.5 falling to 660.8 |
| 1e-3 | 1 | 3 ns | 2,844 | 7.7 | 656.7 to 661.2, scattered |

A step of 3 ns needs reltol 1e-4 together with a trtol below 7 (failure note "Periods scattered at a coarse step with the default trtol"). The first trial of the trim bench at a 200th of the period, with trtol 1 below 2 MHz only, passed at tt but missed band ends at ss_cold and failed a linearity point at ff_hot, all at 0.4 to 0.5 MHz (failure note "Slow trim points at a 200th of the period"). Two points of that trial at ff_hot (code 11) were rerun from their own decks:

| point | reltol | trtol | step cap | steps | CPU s | periods, ns |
|---|---|---|---|---|---|---|
| 12.5 kOhm on range 0, 0.40 MHz | 1e-4 | 1 | 12.5 ns | 5,268 | 16.5 | 2457.8 to 2477.3 |
| 12.5 kOhm on range 0, 0.40 MHz | 1e-4 | 1 | 6.25 ns | 9,268 | 20.1 | 2463.7 to 2475.1 |
| 12.5 kOhm on range 0, 0.40 MHz | 1e-4 | 1 | 3 ns | 13,967 | 25.1 | 2473.10 to 2473.18 |
| 12.5 kOhm on range 0, 0.40 MHz | 1e-4 | 1 | 12.5 ns, chgtol 1e-15 | 12,375 | 25.7 | 2473.22 to 2473.23 |
| 12.5 kOhm on range 0, 0.40 MHz | 1e-4 | 7 | 12.5 ns, chgtol 1e-15 | 5,911 | 11.8 | one period of 1230 ns |
| 12.5 kOhm on range 0, 0.40 MHz | 1e-3 | 1 | 12.5 ns, chgtol 1e-15 | 3,736 | 8.1 | 2460.9 to 2474.4 |
| 8.33 kOhm on range 1, 6.0 MHz | 1e-4 | 7 | 0.83 ns | 5,439 | 17.3 | 167.65 to 167.89, alternating |
| 8.33 kOhm on range 1, 6.0 MHz | 1e-4 | 1 | 0.83 ns | 9,195 | 18.9 | 167.83 to 167.86 |

A chgtol of 1e-15 C (against the default 1e-14 C) also kept the slow point clean at 12.5 ns, with 11% fewer steps than the 3 ns cap and about the same CPU. The 3 ns cap was kept, because it is the one bound that the decks share.

## Cost

Steps are ngspice's transient timepoints and CPU seconds its transient analysis time, summed over a bench's transients (`rusage tranpoints trantime` after every tran, and for the trim bench the totals it prints as steps and cpu_s). `python3 tools/bench_cost.py FOLDER` writes the table below from a sign-off run's spec folder. Before and now at tt, on one 8-core machine shared with other simulations:

| bench | steps before | CPU s before | steps now | CPU s now | steps | CPU |
|---|---|---|---|---|---|---|
| whole | 69,029 | 155 | 32,295 | 90 | 47% | 58% |
| trim | 564,837 | 1,497 | 330,031 | 992 | 58% | 66% |
| supply | 60,868 | 158 | 33,728 | 91 | 55% | 58% |
| startup | 92,474 | 219 | 60,434 | 166 | 65% | 75% |
| current | 6,864 | 17 | 4,198 | 14 | 61% | 83% |
| trim search | 80,825 | 267 | 80,825 | 280 | 100% | 105% |
| trim calibration point | 19,277 | 64 | 8,640 | 27 | 45% | 42% |
| trim 20 points | 464,735 | 1,166 | 240,566 | 685 | 52% | 59% |
| all five at tt | 794,072 | 2,047 | 460,686 | 1,354 | 58% | 66% |

That is short of half the steps. The search is unchanged, the points below 1.7 MHz step at 3 ns along their ramps, and every period costs about 500 steps through its edges at reltol 1e-4. It now takes about a sixth of the five benches' steps at a corner and a quarter of the trim bench's. The trim search's CPU is 5% higher in the later run at the same step count, which is the spread of CPU time on a shared machine.

Now, at every corner:

| bench | tt steps | tt CPU s | ss_cold steps | ss_cold CPU s | ff_hot steps | ff_hot CPU s |
|---|---|---|---|---|---|---|
| whole | 32,295 | 90 | 29,907 | 70 | 35,279 | 100 |
| trim | 330,031 | 992 | 329,004 | 940 | 330,546 | 1,098 |
| supply | 33,728 | 91 | 31,658 | 76 | 36,627 | 101 |
| startup | 60,434 | 166 | 55,650 | 137 | 64,170 | 179 |
| current | 4,198 | 14 |  |  |  |  |

In all 1,373,527 time steps and 4,054 CPU seconds.

The trim bench's wall time is set by its search, then its calibration point, then its 20 points, which run on TRIM_WORKERS workers (3 unless set), the costliest first. At the new setting the points take about 2.4 times the search's CPU in all, and the longest of them about a fifth of the search:

| corner | search CPU s | calibration CPU s | points CPU s | longest point CPU s | path with 3 workers |
|---|---|---|---|---|---|
| tt | 280 | 27 | 685 | 63 | 536 s |
| ss_cold | 270 | 24 | 646 | 56 | 509 s |
| ff_hot | 310 | 27 | 762 | 74 | 590 s |

With three workers the trim bench alone takes about 1.9 times its search. Four workers would cut 54 to 64 s from each path, but the three corners' points run at the same time on a sign-off machine of 8 cores beside the other benches, so TRIM_WORKERS stays at 3.

## Step noise

Each figure was read at the new setting and again with every step cap halved (whole and supply at 1.5 ns, startup and current at 0.5 ns, the trim points at a 400th of the period up to 1.5 ns), the tolerances unchanged. The current bench ran at tt only, where its row is held. A figure may move between the two by no more than its step noise:

| figure | step noise |
|---|---|
| a frequency or period (freq_mhz, cal_freq_mhz, final_period_ns) | 0.05% of its value |
| a figure in percent (error_pct, cal_error_pct, lin_err_pct, band_err_pct, linearity_error_pct, period_error_pct, shift_pct) | 0.05 percentage points |
| bias_settle_us | 0.05 us |
| idd_ua | 0.1% of its value |

| bench | figure | tt | tt, step halved | ss_cold | ss_cold, step halved | ff_hot | ff_hot, step halved | largest move | allowed |
|---|---|---|---|---|---|---|---|---|---|
| whole | freq_mhz_r0 | 1.51421 | 1.51428 | 1.36157 | 1.36159 | 1.6977 | 1.69771 | +0.005 % | 0.05 % |
| whole | error_pct_r0 | -4.233 | -4.229 | -13.887 | -13.886 | 7.372 | 7.372 | +0.004 points | 0.05 points |
| whole | freq_mhz_r1 | 1.5121 | 1.51218 | 1.35963 | 1.35966 | 1.69564 | 1.69566 | +0.005 % | 0.05 % |
| whole | error_pct_r1 | -4.366 | -4.361 | -14.009 | -14.008 | 7.242 | 7.243 | +0.005 points | 0.05 points |
| whole | freq_mhz_r2 | 1.51315 | 1.51323 | 1.36087 | 1.36088 | 1.69644 | 1.69645 | +0.005 % | 0.05 % |
| whole | error_pct_r2 | -4.3 | -4.295 | -13.931 | -13.93 | 7.292 | 7.293 | +0.005 points | 0.05 points |
| whole | freq_mhz_r3 | 1.51414 | 1.51422 | 1.36406 | 1.36408 | 1.69915 | 1.69918 | +0.005 % | 0.05 % |
| whole | error_pct_r3 | -4.237 | -4.232 | -13.729 | -13.728 | 7.464 | 7.465 | +0.005 points | 0.05 points |
| whole | error_pct | 4.366 | 4.361 | 14.009 | 14.008 | 7.464 | 7.465 | -0.005 points | 0.05 points |
| supply | freq_mhz_corner | 1.59565 | 1.5957 | 1.43723 | 1.43725 | 1.79037 | 1.79038 | +0.003 % | 0.05 % |
| supply | freq_mhz_1v62 | 1.59545 | 1.59551 | 1.43723 | 1.43725 | 1.7848 | 1.7848 | +0.004 % | 0.05 % |
| supply | freq_mhz_1v98 | 1.59764 | 1.59773 | 1.43804 | 1.43807 | 1.79037 | 1.79038 | +0.006 % | 0.05 % |
| supply | shift_pct | 0.1375 | 0.1392 | 0.0558 | 0.0568 | 0.3108 | 0.3117 | +0.002 points | 0.05 points |
| startup | period_error_pct_zero | 0.003 | 0.005 | 0.044 | 0.039 | -0.006 | 0.008 | +0.014 points | 0.05 points |
| startup | period_error_pct_high | -0.027 | -0.021 | 0.006 | 0.01 | 0.025 | 0.006 | -0.019 points | 0.05 points |
| startup | final_period_ns | 230.541 | 230.541 | 256.586 | 256.599 | 205.562 | 205.619 | +0.028 % | 0.05 % |
| startup | period_error_pct | 0.027 | 0.021 | 0.044 | 0.039 | 0.025 | 0.008 | -0.017 points | 0.05 points |
| startup | bias_settle_us | 7.694 | 7.694 | 7.223 | 7.222 | 7.567 | 7.567 | -0.001 us | 0.05 us |
| current | idd_ua | 213.89 | 213.888 |  |  |  |  | -0.001 % | 0.1 % |
| trim | cal_freq_mhz | 4.51958 | 4.51978 | 4.57534 | 4.57489 | 4.55777 | 4.55954 | +0.039 % | 0.05 % |
| trim | cal_error_pct | 0.559 | 0.555 | 0.668 | 0.658 | 0.281 | 0.32 | +0.039 points | 0.05 points |
| trim | lin_err_pct_r0_lo | -0.372 | -0.372 | -0.092 | -0.084 | -0.732 | -0.735 | +0.008 points | 0.05 points |
| trim | lin_err_pct_r0_mid | 0.456 | 0.456 | 0.784 | 0.792 | 0.223 | 0.217 | +0.008 points | 0.05 points |
| trim | lin_err_pct_r0_hi | 0.811 | 0.808 | 1.097 | 1.103 | 0.699 | 0.691 | -0.008 points | 0.05 points |
| trim | lin_err_pct_r1_lo | -0.521 | -0.522 | -0.247 | -0.24 | -0.776 | -0.783 | +0.007 points | 0.05 points |
| trim | lin_err_pct_r1_mid | 0.266 | 0.266 | 0.494 | 0.499 | 0.165 | 0.162 | +0.005 points | 0.05 points |
| trim | lin_err_pct_r1_hi | 0.723 | 0.72 | 0.884 | 0.886 | 0.699 | 0.698 | -0.003 points | 0.05 points |
| trim | lin_err_pct_r2_lo | -0.614 | -0.616 | -0.459 | -0.456 | -0.78 | -0.781 | +0.003 points | 0.05 points |
| trim | lin_err_pct_r2_mid | 0.278 | 0.276 | 0.432 | 0.433 | 0.232 | 0.234 | -0.002 points | 0.05 points |
| trim | lin_err_pct_r2_hi | 0.688 | 0.686 | 0.924 | 0.924 | 0.761 | 0.763 | +0.002 points | 0.05 points |
| trim | lin_err_pct_r3_lo | -0.505 | -0.505 | -0.356 | -0.352 | -0.583 | -0.581 | +0.004 points | 0.05 points |
| trim | lin_err_pct_r3_mid | 0.276 | 0.276 | 0.549 | 0.552 | 0.377 | 0.382 | +0.005 points | 0.05 points |
| trim | lin_err_pct_r3_hi | 0.704 | 0.702 | 0.978 | 0.976 | 1.037 | 1.04 | +0.003 points | 0.05 points |
| trim | band_err_pct_r0_top | -0.61 | -0.61 | -0.365 | -0.357 | -0.99 | -0.993 | +0.008 points | 0.05 points |
| trim | band_err_pct_r0_bottom | 0.868 | 0.865 | 1.144 | 1.149 | 0.78 | 0.773 | -0.007 points | 0.05 points |
| trim | band_err_pct_r1_top | -0.723 | -0.722 | -0.455 | -0.449 | -1.003 | -1.008 | +0.006 points | 0.05 points |
| trim | band_err_pct_r1_bottom | 0.797 | 0.793 | 0.953 | 0.955 | 0.781 | 0.781 | -0.004 points | 0.05 points |
| trim | band_err_pct_r2_top | -0.841 | -0.843 | -0.686 | -0.684 | -1.029 | -1.031 | -0.002 points | 0.05 points |
| trim | band_err_pct_r2_bottom | 0.755 | 0.752 | 0.999 | 0.998 | 0.843 | 0.845 | -0.003 points | 0.05 points |
| trim | band_err_pct_r3_top | -0.713 | -0.714 | -0.588 | -0.586 | -0.817 | -0.815 | +0.002 points | 0.05 points |
| trim | band_err_pct_r3_bottom | 0.782 | 0.78 | 1.029 | 1.026 | 1.177 | 1.181 | +0.004 points | 0.05 points |
| trim | linearity_error_pct | 0.811 | 0.808 | 1.097 | 1.103 | 1.037 | 1.04 | +0.006 points | 0.05 points |
| trim | band_misses | 0 | 0 | 0 | 0 | 0 | 0 | +0 | 0 |
| trim | band_error_pct | 0.868 | 0.865 | 1.144 | 1.149 | 1.177 | 1.181 | +0.005 points | 0.05 points |

The trim bench's figures with the step halved come from its calibration point and points rerun at the code that its search picked at that corner, without a second search, whose step does not change.

## Runs

Every figure and cost above comes from the schematic cells with the extracted mirror (Magic's capacitance-only extraction, fingers merged), at the corner named, with `signoff sim signoff/dialrange.toml BENCH --corner CORNER` from this branch:

| run | setting | what it gave |
|---|---|---|
| whole, supply, startup, current, trim at tt | the benches before, with only the printing of steps and CPU added | the costs before |
| whole, supply, startup, trim at tt, ss_cold and ff_hot, current at tt | as now | the costs now and the figures at the new setting |
| whole, supply, startup at tt, ss_cold and ff_hot, current at tt | each step cap halved in a copy of the decks | the figures with the step halved |
| the trim bench's calibration point and 20 points at tt, ss_cold and ff_hot | trim.py's simulate and readings with the step halved, at codes 19, 27 and 11 | the figures with the step halved |
| the range 2 transient and two trim points in plain ngspice | as in the tables of the choice | the choice of the setting |
| agree at tt | as now | model_agreement, 0.207% |
| `make demo`, twice | as now | 1.51315 MHz both times |

The trim bench ran with TRIM_WORKERS=2 in these runs, which changes no figure or cost.
