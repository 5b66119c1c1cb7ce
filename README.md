# dialrange_ohm_oscillator

dialrange_ohm_oscillator is a self-calibrating resistance-to-frequency converter for a SKY130 sensor hub. It reads a metal-oxide gas film of 1 kOhm to 10 MOhm on four decade ranges that the host selects, and maps each decade to 0.5 to 5 MHz (readings are valid from 0.4 to 6 MHz). It is transistor-level IP in hand-written SPICE on the sky130A PDK.

An OTA and an NMOS pass device hold the film at a tap voltage V_r. The film current flows into a subthreshold PMOS diode mirror, whose range outputs fold every decade of film current into one 0.5 to 5 uA decade. That current charges two 1 pF MIM capacitors in turn, and two comparators against a 0.5 V threshold with a NOR latch swap them.

    f = k_r V_r / (2 R C V_th) / (1 + 2 f t_d)

V_r and V_th are taps of one resistor string on the reference, so the frequency does not depend on the reference value. A 5-bit trim scales every mirror ratio together and is set at start-up by a successive-approximation search against 110 kOhm on the test pin.

## Block diagram

    vref --> taps --+-- vset (50/100/200/400 mV) --> vhold (OTA + pass) --> sensor / testpin
                    +-- vth (500 mV)                   drain |  ^ tail
                                                             v  |
    bias -- ib_floor, ib_cmpa, ib_cmpb           mirror (diode, trim, cascodes, outputs, steering)
                                                             | capa, capb
                                                 timer (2 x 1 pF, 2 comparators, NOR latch) --> osc

| cell | file | content |
|---|---|---|
| bias | cells/bias.spice | beta multiplier with start-up, cascoded current sinks for the OTA floor and both comparators |
| taps | cells/taps.spice | 24 res_high_po units from vref, tap select, decoupled threshold |
| vhold | cells/vhold.spice | PMOS-input five-transistor OTA, NMOS pass device, pin select with Kelvin sense |
| mirror | cells/mirror.spice | PMOS diode with 5-bit trim, cascodes, four range outputs, OTA tail copy, charge steering |
| timer | cells/timer.spice | two 1 pF capacitors with resets, two comparators, NOR latch, non-overlapping phases, output buffer |
| dialrange | cells/dialrange.spice | the top: the five blocks and the wire loads of the nets between them |

## Drawn mirror

The mirror is the drawn core. layout/mirror.py (gdstk) places one 20/0.5 PMOS unit finger over and over: the diode, trim, tail copy, cascode-bias copy and the four outputs interleaved common-centroid in one array with a dummy ring, the cascodes in an array of their own with the same interleaving, and the range and trim switches in a strip along one side. The cell measures 107.1 um by 307.3 um (32,906 um2). Its plot is doc/mirror_layout.png, made by tools/plot_layout.py.

signoff/mirror.toml signs the mirror off alone: DRC in the kit's KLayout deck and Magic's full rules, LVS with Magic and Netgen, a capacitance-only extraction, and the trim span on that extraction at every corner. Every row of signoff/dialrange.toml simulates the extracted mirror. Magic writes one device a finger, which made every top-level transient about three times slower, so `make extract` writes the same netlist with each group of identical fingers as one finger with m and the kit's mult set to their count (tools/merge_fingers.py). On the current bench at tt that netlist gave the same supply current and edges as Magic's (218.686 uA both) in 45 s instead of 103 s. The kit scales its mismatch draw by mult, so a group keeps the spread of its whole area. No LVS sees the merged netlist, so `make extract` reads it back and compares it with Magic's: every class of model, length, gate, body and drain-source pair must keep its summed width times m, and m must equal mult, or the merged file is removed and the target fails. The present layout gives 418 extracted devices in 89 merged ones with every class equal.

## Ranges

| range | decade | V_r | mirror ratio | film current |
|---|---|---|---|---|
| 0 | 1 k to 10 kOhm | 50 mV | 0.1 | 5 to 50 uA |
| 1 | 10 k to 100 kOhm | 100 mV | 0.5 | 1 to 10 uA |
| 2 | 100 k to 1 MOhm | 200 mV | 2.5 | 0.2 to 2 uA |
| 3 | 1 M to 10 MOhm | 400 mV | 12.5 | 40 to 400 nA |

## Results

Every figure below comes from one run: .ci/run on a clean clone of main with an empty HOME, whose `signoff run signoff/dialrange.toml` ended in SIGNOFF OPEN (every row met but loop_delay at ff_hot, which signoff/pending lists) and whose `signoff run signoff/mirror.toml` ended in SIGNOFF PASS. Every block is simulated from its schematic with estimated wire loads, except the mirror, which is simulated from its extracted layout (Magic's capacitance-only extraction, fingers merged). The trim bench runs the calibration logic itself through d_cosim (Icarus inside ngspice) against the whole circuit. A row is met when it holds at every corner that the limits name.

| row | figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| function_typical, function | whole.error_pct | at most 20% | 4.37 | 14.01 | 7.46 | schematic |
| cal_frequency | trim.cal_error_pct | at most 2% | 0.559 | 0.668 | 0.281 | schematic |
| linearity | trim.linearity_error_pct | at most 5% of reading | 0.811 | 1.097 | 1.037 | schematic |
| overlap | model.overlap_pct | at least 10% | 43.05 | 43.22 | 43.17 | model |
| overlap_mismatch | model.overlap_pct, 20 samples each at 0 C and 70 C | at least 10% | | 32.83 to 43.11 | | model |
| supply_shift | supply.shift_pct | at most 1% | 0.138 | 0.056 | 0.311 | schematic |
| startup | startup.period_error_pct | at most 2% | 0.027 | 0.044 | 0.025 | schematic |
| bias_startup | startup.bias_settle_us | at most 12 us | 7.69 | 7.22 | 7.57 | schematic |
| calibration_time | model.cal_done_us | at most 80 us | 53.55 | 54.89 | 53.55 | model with the logic in Icarus |
| supply_current | current.idd_ua | at most 300 uA | 213.9 | | | schematic |
| model_agreement | agree.error_pct, range 3 at 0.4 to 6 MHz | at most 1% | 0.185 | | | model and schematic |
| ota_offset | ota.offset_mv, sigma of 30 samples at range 0 and range 3 | at most 1 mV | 0.856, 0.770 | | | schematic |
| loop_stability | loop.phase_margin_deg | at least 45 deg | 49.5 | 54.7 | 45.8 | schematic |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 | 0, 0 | | | Icarus |
| logic_setup_slack, logic_hold_slack, logic_routed | flow | at least 0 ns, 0 | 9.970, 0.193, 0 | | | routed logic, slow and fast Liberty |
| resolution (stretch) | model.resolution_pct | at most 0.1% | 0.0114 | 0.0139 | 0.0120 | model, estimate |
| trim_spread (stretch) | model.untrimmed_error_pct | at most 20% | 4.72 | 13.99 | 6.22 | model |
| search_err (project) | trim.search_err | 0 | 0 | 0 | 0 | schematic with the logic |
| loop_delay (project) | model.delay_budget_ratio | at most 2 | 1.21 | 1.31 | 2.39 | timer deck; missed at ff_hot |
| gain_spread_r0, r1, r3 (stretch, project) | gains.gain_pct_rN, sigma of 30 samples | at most 2% | 3.52, 1.41, 1.02 | 3.67, 1.45, 1.02 | | schematic; range 0 missed |

The logic picked code 19 at tt, 27 at ss_cold (4 steps from the top) and 11 at ff_hot, and was done 44.9, 46.2 and 44.6 us after the start of the run. The search and the calibration point run with 110 kOhm on the test pin and 1 kOhm on the sensor, so a cal line that did not reach the pin select would read the sensor. 110 kOhm read on the sensor with cal low at the picked code lies 0.508%, 0.352% and 0.664% below the calibration point (trim.sensor_vs_cal_pct), the share of the film loop's start-up tail, which flows only while cal is high. The band ends (0.83 R0 and 12.5 R0 of every range) read within 0.868%, 1.144% and 1.177%, with no point missed. doc/transfer.png plots every range's frequency and its error against the 1/R line at the three corners of this run, doc/overlap.png and doc/jitter.png come from its model bench, and doc/calibration.png gives the picked code and calibration error of an earlier run at the former integration step and over the mismatch record.

The model's loop delay comes from the timer alone (the timer deck of the model bench: the film open and an ideal current into the drawn steering node at six ramps from 0.25 to 7 mV/ns), measured from each comparator's static trip, so that no error of C or V_th can hide in it. The agree bench then holds the model against the transistors on range 3, on which no term of the model is measured: the model reads between 0.006% high and 0.185% low from 0.4 to 6 MHz at code 19. loop_delay, the worst delay as a multiple of its budget (2 ns at 4.5 mV/ns, 5 ns at 0.5 mV/ns), is missed at ff_hot, where the comparators need about 4 mV of overdrive on slow ramps (failure note on the slow trip at ff_hot). The model carries the delays as measured.

The planted faults are the vset decoupling capacitor left out (loop_stability), the range 1 tap select wired to the range 0 tap (overlap), the compare point off by one in the logic (logic_bench), the model's capacitor taken 10% high (model_agreement, which read 9.272%), and two trim gate lines swapped in the layout (LVS of the mirror); each was caught in that run.

`make mismatch` (outside CI, doc/mismatch.md) ran the trim bench at the former integration step for 8 fixed seeds at tt and ss_cold: calibration within 1.11% in all 16, but linearity over 5% in 4, each on range 0 (worst 8.19% at ss_cold), which signoff/pending lists.

signoff/mirror.toml ends in SIGNOFF PASS: DRC clean in both decks, LVS match (121 devices, 17 ports), 5,486 fF of wiring, trim_span 20.86%, 20.86% and 20.84% on the extraction, and its planted layout fault caught by LVS. `make extract` found every device class of the merged extraction equal to Magic's.

signoff/pending lists every open figure and item, each with its reason; CI prints it after the sign-off.

### Bench cost

.ci/run took 1,568 s on 8 cores in that run (the aim is 20 minutes), of which the converter's sign-off took 1,474 s and the mirror's 21 s, and it used 10,118 CPU seconds in all (user and system time of every process it started, from /usr/bin/time). A second clean-clone run, after these documents were written, printed the same value for every row and sample in 1,443 s and 9,115 CPU seconds. The former sign-off was estimated at about three CPU-hours, which was not remeasured on this machine, so the saving is short of half (signoff/pending, signoff-cpu). Each transient bench prints its time steps and the CPU of its transient analysis (ngspice's `rusage tranpoints trantime`), and `python3 tools/bench_cost.py build/signoff/dialrange/spec` tables them for the top-level benches:

| bench | tt steps | tt CPU s | ss_cold steps | ss_cold CPU s | ff_hot steps | ff_hot CPU s |
|---|---|---|---|---|---|---|
| whole | 32,295 | 98 | 29,907 | 90 | 35,279 | 127 |
| trim | 338,611 | 1,628 | 337,737 | 1,640 | 339,110 | 1,756 |
| supply | 33,728 | 90 | 31,658 | 83 | 36,627 | 117 |
| startup | 60,434 | 195 | 55,650 | 173 | 64,170 | 223 |
| current | 4,198 | 15 |  |  |  |  |

In all 1,399,404 time steps and 6,234 CPU seconds, with eight benches at a time on 8 cores. At tt the same five benches took 794,072 steps at the former step and 460,686 at the present one, 58% of the steps and 66% of the CPU (doc/steps.md, with the trim bench's search alone unchanged at 80,825 steps). The CPU of a step rises when every core is busy, so the CPU seconds above run higher than those of doc/steps.md for the same steps. The trim bench's figure includes its search through d_cosim (about 81,000 steps a corner). The demo, which .ci/run runs before the sign-off, took 6,434 steps and 15.9 CPU seconds at tt in the same run. The handover and pins benches print their steps too, but no row or step of .ci/run runs them.

Wall time of each run in that .ci/run, in seconds, from its folder's first and last file:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| whole | 102 | 94 | 132 |
| trim | 810 | 808 | 868 |
| supply | 93 | 85 | 120 |
| startup | 197 | 175 | 225 |
| current | 16 | | |
| model (one run of its 43) | 76 | 93 | 85 |
| agree | 227 | | |
| flow | 158 | | |

The trim bench sets the wall time: its search takes about 5 minutes a corner, then the calibration point and the sensor reading run side by side, then its 20 points on three workers. The model bench printed 73, 90 and 83 CPU seconds at the three corners, of which its timer deck took about 41 to 46, and the agree bench 348 CPU seconds.

### Integration step

Every top-level transient of the converter runs the trapezoidal rule at reltol 1e-4, with its largest step set to a 200th of the period of its reading and never more than 3 ns. The tight reltol holds the step at a few picoseconds through each comparator and latch edge, and the cap bounds it along the capacitor ramps. The benches below 2 MHz (whole, supply and the demo) and every trim point also run at trtol 1, because at trtol 7 a step near 3 ns scattered the periods and at 0.4 MHz a longer step let a swap come early or late. The trim bench's search through d_cosim keeps its 1 ns step, because the calibration logic reads every edge on its 50 MHz clock, so the savings are in the readings.

Each figure was read, in `signoff sim` runs of each bench on the schematic cells with the extracted mirror, at the new setting and again with every step cap halved (whole and supply at 1.5 ns, startup and current at 0.5 ns, the trim points at a 400th of the period up to 1.5 ns), the tolerances unchanged. The current bench ran at tt only, where its row is held. A figure may move between the two by no more than its step noise:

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

doc/steps.md records how the setting was chosen, the cost of each bench before and after at tt, and the runs behind both tables.

## Documents

| document | content |
|---|---|
| doc/datasheet.md | pins, ranges, operation, host timing and characteristics |
| doc/design_review.rst | the review's failing cases, their fixes and the runs that cover them |
| doc/failures/ | one note for each design failure met, with its cause and fix |
| doc/crossings.md | each block's bench and the whole bench at the corner crossings (`make crossings`) |
| doc/mismatch.md | the trim search and linearity for 8 mismatch seeds at tt and ss_cold (`make mismatch`) |
| doc/transfer.png, doc/calibration.png, doc/overlap.png, doc/jitter.png | transfer curves and errors, picked codes, range overlap, period jitter against frequency |
| doc/mirror_layout.png | the drawn mirror |
| doc/steps.md | the integration step of the top-level benches: how it was chosen, and each bench's steps and CPU before and after |
| signoff/pending | every row and part of the specification that is not met or not built yet |

## Set-up

The tools come with the machine: ngspice 45, Magic, Netgen, KLayout, the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Python packages come from PyPI into build/venv (pytest, matplotlib and gdstk), and `make venv` installs them.

Run the whole circuit at tt with 316 kOhm on range 2 and print its frequency (this draws and extracts the mirror first):

    make demo

Pass the tests (the unit tests of the measurement code, the search, the netlist merge and the record generators):

    make test

Other targets: `make layout` draws the mirror into build/gds/mirror.gds, `make extract` extracts and merges it and compares the merge with Magic's netlist, `make crossings` and `make mismatch` run the records outside CI, and `make handover` runs the host-wait transient.

`bash .ci/run` installs the packages, builds the gm/ID tables, draws and extracts the mirror, runs `make test` and `make demo` as given above, and runs `signoff run` on every configuration in signoff/, then prints the open items of signoff/pending.
