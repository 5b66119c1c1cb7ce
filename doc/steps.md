# Integration step of the top-level benches

The README gives the present setting under Integration step, with the step noise of every figure. This page records how the setting was chosen and what each bench cost before and after it.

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

The step noise of every figure, at the new setting and with every step cap halved, is tabled in the README under Integration step.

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
