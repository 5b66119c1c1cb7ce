# dialrange_ohm_oscillator datasheet

The converter holds a metal-oxide film at a tap voltage of a resistor string, copies the film current into one fixed 0.5 to 5 uA decade with a subthreshold PMOS mirror, and turns that current into a frequency with a two-capacitor relaxation oscillator. Each of four ranges maps one decade of resistance to 5 MHz down to 0.5 MHz, so that f = 5 MHz x R0 / R, with readings valid from 0.4 to 6 MHz (0.83 R0 to 12.5 R0). A 5-bit trim sets every mirror ratio together. The calibration logic picks its code at start-up with 110 kOhm on the test pin.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| vref | in | reference, 1.2 V nominal; the string draws about 2 uA from it, and the frequency does not depend on its value |
| sensor | analog | film to vss, 5 pF at most |
| testpin | analog | 110 kOhm calibration resistor to vss, 5 pF at most |
| rsel0 to rsel3 | in | one-hot range select, active high |
| trim0 to trim4 | in | trim code, a higher code gives a higher frequency |
| cal | in | high selects testpin and adds the start-up tail current of the film loop |
| osc | out | oscillator output, drives one flip-flop input and 50 fF |

## Ranges

| range | rsel | decade | film voltage | mirror ratio | R0 |
|---|---|---|---|---|---|
| 0 | rsel0 | 1 k to 10 kOhm | 50 mV | 0.1 | 1 kOhm |
| 1 | rsel1 | 10 k to 100 kOhm | 100 mV | 0.5 | 10 kOhm |
| 2 | rsel2 | 100 k to 1 MOhm | 200 mV | 2.5 | 100 kOhm |
| 3 | rsel3 | 1 M to 10 MOhm | 400 mV | 12.5 | 1 MOhm |

## Operation

At power-up cal is high, range 2 is selected and the trim code is 16. The search sets each bit from the MSB, skips two oscillator cycles, and counts ticks of a 50 MHz clock over the next 32 (352 ticks at 4.545 MHz). A count of 352 or more keeps the bit. After the last bit the kept code and the next one up have both been counted, and the code whose count lies nearer 352 is chosen, the lower one on a tie. That choice gives the nearest code even where mismatch makes one trim step up to about 3.4%. The counting window opens at any phase of the clock, so a count can read one tick more than another part at the same frequency. Where the two final counts lie within a tick of a tie, either code can be picked, and both lie within about half a step of the target. In the model bench of a clean-clone CI run (model from block decks on the schematic cells and the extracted mirror) at ss_cold, 0 C, mismatch sample 13, codes 26 and 27 counted 356 and 348 in the model's search, which keeps 26, and the logic picked 27. The model bench accepts a logic code that the search reaches with its counts read one tick apart, and no other. A search that ends at code 0 counts code 0 once more. A step that outlasts 1023 ticks from its trial bit counts as slow and sets err, and so does a target more than half an end step beyond code 0 or code 31.

The trim removes diode units as the code rises, so the frequency rises with the code. Code 0 gives 0.84 and code 31 gives 1.30 of the nominal mirror ratios, and every step is between 1.1% and 1.8%.

After calibration the host selects its range. The resistance follows from the frequency as R = R0 x 5 MHz / f, corrected by the 1/R line through the calibration point.

## Host protocol

| step | host action |
|---|---|
| power-up | hold the calibration logic in reset until the supply is up, then release it |
| calibration | wait for done, which the model with the logic in Icarus gives at 53.6 us at tt, 54.9 us at ss_cold and 53.6 us at ff_hot from the start of the supply ramp (model bench, limit 80 us) |
| range change | set the range pins, then wait before the next gate (table below) |
| reading | count osc over a gate, and treat a reading outside 0.4 to 6 MHz as out of range |

A change of range or of pin moves the film voltage, the mirror's gate line and its cascode gate, and the frequency is wrong until they settle. After the change from calibration to 10 MOhm on range 3, the slowest case, the host must wait before it opens a gate.

| parameter | value |
|---|---|
| wait after done, or after any range change | 150 us |

The handover bench (`make handover`, schematic of the first circuit, trim code 16, 150 us of transient) switches cal low and range 2 to range 3 at 0.5 us with 10 MOhm on the sensor pin, and measures when every later period stays within 0.5% of the settled one. It read 87.9 us at tt, 115.6 us at ss_cold and 92.6 us at ff_hot. For about 14 us after the change the oscillator nearly stops, because the 125-unit output's gate joins the diode's gate line from vdd. No row of the specification holds this wait. It is part of the host protocol and was not rerun on the present circuit.

The film loop's start-up current joins the OTA tail only while cal is high. With cal low a loop that has stopped, after a sensor that opens and returns or a supply dip that does not reset the logic, can stay stalled for hundreds of microseconds, and no bench holds a restart with cal low yet. After such an event the host must reset the calibration logic, which raises cal and runs the search again.

### Faulty sensor

A shorted sensor pin drives the film loop to its current limit, and the oscillator runs far above 6 MHz (70.6 MHz on range 0 and 162.7 MHz on range 3, drawing 1.87 mA from vdd). An open pin leaves the film current at zero, and osc stops high (no rising edge from 1 us to 4 us). The host must therefore read a frequency over 6 MHz, or no edge within its gate, as a sensor out of range. Both cases come from the pins bench (`signoff sim signoff/dialrange.toml pins --corner tt`, schematic cells with the extracted mirror).

The calibration logic samples osc on its 50 MHz clock, so a shorted test pin during calibration is counted at its alias. At 70 MHz the alias rises with the code, the search ends at code 0 and err is set, but a part near 100 MHz (within about 5 MHz) could alias into the band and end at a mid code with err clear. The host must therefore check the frequency on its own counter after done, as it does for every reading.

## Calibration logic

dialrange_cal (rtl/dialrange_cal.sv) runs the search on a 50 MHz clock and drives the converter's control pins. A kit clock gate stops its clock once done, so nothing in the block toggles after calibration.

| port | direction | function |
|---|---|---|
| clk | in | 50 MHz |
| rst_n | in | asynchronous assert, synchronised release |
| osc | in | from the converter, through a two-stage synchroniser |
| range[1:0] | in | host range, static after done |
| rsel[3:0] | out | one-hot, range 2 while calibrating, then range[1:0] |
| trim[4:0] | out | 16 at reset, the picked code after done |
| cal | out | high from reset until done |
| done | out | search finished |
| err | out | a step timed out, or the target lay beyond either end of the code range |

The self-checking testbench in Icarus runs 55 searches around an oscillator model (a target at each code, a 3% mid-scale step, targets beyond either end, no oscillation, a 70 MHz shorted pin, reset in mid-search, range changes after done) and compares every step with the trim bench's Python search on the same counts. It reported no failure, and the reset test no unknown output (`signoff sim signoff/dialrange.toml logic`). Through the kit's OpenROAD flow on sky130hd the block has 736 cells (78 flip-flops and the clock gate) in 7,139 um2. With a 5% derate its worst setup slack is 9.97 ns at the slow corner and its worst hold slack 0.193 ns at the fast corner, with no routing violation or unrouted net (`python3 flow/run.py`, one run on the present RTL).

## Characteristics

The figures come from one clean-clone run of .ci/run, whose `signoff run signoff/dialrange.toml` ended in SIGNOFF OPEN with every row met except the comparators' loop delay at ff_hot, at the three corners: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, low). Every block is simulated from its schematic with estimated wire loads, except the mirror, which is simulated from its extracted layout. The README lists the same run row by row.

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| frequency error before calibration | trim code 16, mid-decade of every range | 4.37% | 14.01% | 7.46% | 20% |
| frequency error after calibration | 110 kOhm on range 2 | 0.56% | 0.67% | 0.28% | 2% |
| trim code picked (steps from the top) | | 19 (12) | 27 (4) | 11 (20) | |
| 110 kOhm read on the sensor, cal low, against the calibration point | range 2, picked code | -0.51% | -0.35% | -0.66% | |
| linearity error | decade ends and mid-decade of every range | 0.81% | 1.10% | 1.04% | 5% of reading |
| error at the band ends | 0.83 R0 and 12.5 R0 of every range | 0.87% | 1.14% | 1.18% | |
| supply shift | 3 MOhm on range 3, 1.62 to 1.98 V | 0.14% | 0.06% | 0.31% | 1% |
| period error at 15 us | 10 us supply ramp, 110 kOhm, and from a live supply with both capacitors at 0.7 V | 0.03% | 0.04% | 0.03% | 2% |
| bias settling | within 2%, from the ramp's start | 7.69 us | 7.22 us | 7.57 us | 12 us |
| supply current | 1 kOhm on range 0, sensor included | 213.9 uA | | | 300 uA |
| OTA offset, sigma of 30 samples | 1 kOhm on range 0 / 10 MOhm on range 3 | 0.86 mV / 0.77 mV | | | 1 mV |
| film loop phase margin | worst of 17 points | 49.5 deg | 54.7 deg | 45.8 deg | 45 deg |
| return ratio of the loop through vset | largest over 17 points | -12.6 dB | -13.9 dB | -11.4 dB | |
| loop delay, comparator a | ideal ramp at 4.5 / 0.5 mV/ns (nominal) | 2.23 / 5.33 ns | 2.36 / 6.13 ns | 2.91 / 10.84 ns | 2 / 5 ns budget |
| worst loop delay against its budget | either comparator, ramps of 0.25 to 7 mV/ns | 1.21 | 1.31 | 2.39 | 2 |

The reading of 110 kOhm on the sensor with cal low lies below the calibration point because the film loop's start-up tail, which joins the OTA tail only while cal is high, moves the film voltage. The sensor carries 1 kOhm during the trim bench's search and calibration point, so a part whose cal line did not reach the pin select would calibrate on the sensor and miss the calibration row.

The loop delay comes from the timer deck of the model bench: the whole converter with its film open, so that the mirror's outputs carry no current, and an ideal current into the drawn steering node (about 0.42 pF), from the ramp's crossing of each comparator's static trip to the hand-over. The nominal ramps of 4.5 and 0.5 mV/ns reach the capacitor at about 5.0 and 0.55 mV/ns at ff_hot, where the capacitance is low. At ff_hot the comparators need about 4 mV of overdrive near their trip on slow ramps, so the delay reaches 18.4 ns at 0.28 mV/ns, the bottom of the band, against 15.4 ns, twice its budget. The model carries the delays as measured, and the linearity rows at ff_hot, which the transistors give, hold with 1.04% and 1.18% at the band ends.

Figures from the model come from the model bench (block decks on the schematic cells and the extracted mirror, at each corner and mismatch sample) and the agree bench at tt, all in that same clean-clone run. Period jitter and resolution are estimates from .noise.

| parameter | condition | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|
| overlap of neighbouring ranges | worst pair, 0.4 to 6 MHz | 43.0% | 43.2% | 43.2% | at least 10% | model |
| overlap under mismatch | 20 fixed-seed samples each at ss_cold, 0 C and 70 C | | 32.8% to 43.1% | | at least 10% | model |
| calibration done | from the start of the supply ramp | 53.6 us | 54.9 us | 53.6 us | 80 us | model with the logic |
| error before calibration | code 16, 110 kOhm on range 2 | 4.72% | 13.99% | 6.22% | reported | model |
| resolution, 1 ms reciprocal count | worst range and film | 0.011% | 0.014% | 0.012% | 0.1% (stretch) | model, estimate |
| model against transistors | 0.4 to 6 MHz on range 3, code 19 | 0.19% | | | 1% | model and schematic |
| period jitter, one period, rms | worst range and film, in ppm of the period | 1,337 ppm | 1,291 ppm | 1,816 ppm | reported | model, estimate |
| period jitter, one period, rms | films near 5 MHz / near 0.5 MHz | 157-270 / 2,002-2,672 ps | 156-250 / 1,709-2,574 ps | 260-368 / 2,850-3,325 ps | reported | model, estimate |

The jitter of one period is the period times the Allan deviation of the frequency over one period, from the capacitor current's noise and each comparator's noise referred to its input, at the held operating point, at five films of each decade. It is an estimate: .noise sees no periodic noise, and the switching of the capacitors is not in it. In ppm of the period it changes little across a decade, so the jitter in ps scales close to the period; which noise source leads at each point was not split out. doc/jitter.png plots it against frequency on every range at the three corners (tools/plot_jitter.py on each run's jitter.txt; `make jitter-plot` on a sign-off run's model folders).

doc/overlap.png plots the shared span of each neighbouring pair at the three corners and over the 40 mismatch samples (tools/plot_overlap.py on the model bench's run folders of the same run). The dotted line is the 41.7% of ideal neighbours.

The model counts each capacitor's own C (about 1.045 pF at tt) and not the steering node's 0.42 pF, because the steering node's charge passes on to the next capacitor at the swap. Each ramp therefore starts near 0.15 V, and the steering node sets the ramp's slope. Through the loop delay the current still charges the capacitor and the steering node together, so only C / C_charging of the delay (about 0.71) lengthens a half-period. The model takes each comparator's static trip as its threshold. What it leaves out is the charge of the switching edges and the capacitor's nonlinearity, which make its period 0.22% to 0.32% long against the timer deck at the same current, an error that largely cancels against others on range 3 (failure note on the switch charge).

### Model against transistors at the trim bench's points

Each point's error against its own 1/R line through its own calibration point, the model from the model bench and the transistors from the trim bench of the same run, tabled by tools/model_table.py. The model stands at the code of its own search (19, 26 and 11) and the trim bench at the logic's (19, 27 and 11), which lie one step apart at ss_cold. The errors against each line barely depend on the code.

#### tt

Corner tt. Error against each one's 1/R line through its calibration point, in % of reading.

| point | film | model | transistors | difference |
|---|---|---|---|---|
| range 0 lo | 1 kOhm | -0.395 | -0.372 | -0.023 |
| range 0 mid | 3.162 kOhm | 0.488 | 0.456 | +0.032 |
| range 0 hi | 10 kOhm | 0.815 | 0.811 | +0.004 |
| range 1 lo | 10 kOhm | -0.531 | -0.521 | -0.010 |
| range 1 mid | 31.62 kOhm | 0.302 | 0.266 | +0.036 |
| range 1 hi | 100 kOhm | 0.730 | 0.723 | +0.007 |
| range 2 lo | 100 kOhm | -0.621 | -0.614 | -0.007 |
| range 2 mid | 316.2 kOhm | 0.353 | 0.278 | +0.075 |
| range 2 hi | 1 MOhm | 0.802 | 0.688 | +0.114 |
| range 3 lo | 1 MOhm | -0.472 | -0.505 | +0.033 |
| range 3 mid | 3.162 MOhm | 0.485 | 0.276 | +0.209 |
| range 3 hi | 10 MOhm | 0.890 | 0.704 | +0.186 |
| range 0 top | 833.3 Ohm | -0.653 | -0.610 | -0.043 |
| range 0 bottom | 12.5 kOhm | 0.869 | 0.868 | +0.001 |
| range 1 top | 8.333 kOhm | -0.745 | -0.723 | -0.022 |
| range 1 bottom | 125 kOhm | 0.802 | 0.797 | +0.005 |
| range 2 top | 83.33 kOhm | -0.862 | -0.841 | -0.021 |
| range 2 bottom | 1.25 MOhm | 0.866 | 0.755 | +0.111 |
| range 3 top | 833.3 kOhm | -0.721 | -0.713 | -0.008 |
| range 3 bottom | 12.5 MOhm | 0.950 | 0.782 | +0.168 |

#### ss_cold

Corner ss_cold. Error against each one's 1/R line through its calibration point, in % of reading.

| point | film | model | transistors | difference |
|---|---|---|---|---|
| range 0 lo | 1 kOhm | -0.158 | -0.092 | -0.066 |
| range 0 mid | 3.162 kOhm | 0.775 | 0.784 | -0.009 |
| range 0 hi | 10 kOhm | 1.091 | 1.097 | -0.006 |
| range 1 lo | 10 kOhm | -0.284 | -0.247 | -0.037 |
| range 1 mid | 31.62 kOhm | 0.509 | 0.494 | +0.015 |
| range 1 hi | 100 kOhm | 0.903 | 0.884 | +0.019 |
| range 2 lo | 100 kOhm | -0.470 | -0.459 | -0.011 |
| range 2 mid | 316.2 kOhm | 0.471 | 0.432 | +0.039 |
| range 2 hi | 1 MOhm | 0.959 | 0.924 | +0.035 |
| range 3 lo | 1 MOhm | -0.376 | -0.356 | -0.020 |
| range 3 mid | 3.162 MOhm | 0.613 | 0.549 | +0.064 |
| range 3 hi | 10 MOhm | 1.057 | 0.978 | +0.079 |
| range 0 top | 833.3 Ohm | -0.452 | -0.365 | -0.087 |
| range 0 bottom | 12.5 kOhm | 1.137 | 1.144 | -0.007 |
| range 1 top | 8.333 kOhm | -0.509 | -0.455 | -0.054 |
| range 1 bottom | 125 kOhm | 0.971 | 0.953 | +0.018 |
| range 2 top | 83.33 kOhm | -0.712 | -0.686 | -0.026 |
| range 2 bottom | 1.25 MOhm | 1.032 | 0.999 | +0.033 |
| range 3 top | 833.3 kOhm | -0.638 | -0.588 | -0.050 |
| range 3 bottom | 12.5 MOhm | 1.119 | 1.029 | +0.090 |

#### ff_hot

Corner ff_hot. Error against each one's 1/R line through its calibration point, in % of reading.

| point | film | model | transistors | difference |
|---|---|---|---|---|
| range 0 lo | 1 kOhm | -0.803 | -0.732 | -0.071 |
| range 0 mid | 3.162 kOhm | 0.145 | 0.223 | -0.078 |
| range 0 hi | 10 kOhm | 0.607 | 0.698 | -0.091 |
| range 1 lo | 10 kOhm | -0.828 | -0.776 | -0.052 |
| range 1 mid | 31.62 kOhm | 0.106 | 0.165 | -0.059 |
| range 1 hi | 100 kOhm | 0.620 | 0.699 | -0.079 |
| range 2 lo | 100 kOhm | -0.785 | -0.781 | -0.004 |
| range 2 mid | 316.2 kOhm | 0.218 | 0.232 | -0.014 |
| range 2 hi | 1 MOhm | 0.703 | 0.761 | -0.058 |
| range 3 lo | 1 MOhm | -0.605 | -0.584 | -0.021 |
| range 3 mid | 3.162 MOhm | 0.388 | 0.377 | +0.011 |
| range 3 hi | 10 MOhm | 0.996 | 1.037 | -0.041 |
| range 0 top | 833.3 Ohm | -1.070 | -0.991 | -0.079 |
| range 0 bottom | 12.5 kOhm | 0.682 | 0.779 | -0.097 |
| range 1 top | 8.333 kOhm | -1.058 | -1.003 | -0.055 |
| range 1 bottom | 125 kOhm | 0.693 | 0.781 | -0.088 |
| range 2 top | 83.33 kOhm | -1.039 | -1.029 | -0.010 |
| range 2 bottom | 1.25 MOhm | 0.772 | 0.843 | -0.071 |
| range 3 top | 833.3 kOhm | -0.858 | -0.818 | -0.040 |
| range 3 bottom | 12.5 MOhm | 1.125 | 1.177 | -0.052 |

### Spread under mismatch

Each range's gain (film voltage times mirror ratio) against range 2, from 30 fixed-seed samples of the gains bench at trim code 16 in the same run. The film voltage's share comes from the OTA offset, and the rest from the mirror units. Calibration removes range 2's own error, so these figures add to a reading's error on the other ranges.

| range | sigma at tt | 3 sigma at tt | sigma at ss_cold | 3 sigma at ss_cold |
|---|---|---|---|---|
| 0 | 3.52% | 10.5% | 3.67% | 11.0% |
| 1 | 1.41% | 4.2% | 1.45% | 4.4% |
| 3 | 1.02% | 3.0% | 1.02% | 3.1% |

Range 0 spreads most, because its output is a single 20/0.5 unit. In private copies of the mirror at tt on the schematic, a unit of four times the area took range 0's sigma from 3.30% to 2.08%, and a series-parallel ladder of sixteen 16.4/0.5 fingers, drawn and extracted, to 1.43% (1.40% at ss_cold); but the ladder's ratio moved by 22% over range 0's decade at ss_cold, because a stack does not follow the diode's short finger over a decade of current, so neither is used (the failure note on range 0 under mismatch names the runs). A smaller spread needs the whole array scaled. The OTA offset adds about 1.4% on range 0.

### Trim search and linearity under mismatch

`make mismatch` runs the trim bench, with the logic's search through d_cosim, for 8 fixed mismatch seeds at tt and at ss_cold (schematic cells with the extracted mirror, without the band ends); doc/mismatch.md lists every seed. The record was taken at the former integration step and with 110 kOhm on the sensor during the search, and has not been rerun since. The calibration point stays within 1.11% of 4.545 MHz in all 16 runs, with codes from 14 to 22 at tt and 22 to 29 at ss_cold. The linearity error passes 5% of reading in 4 of the 16 runs (5.71% and 7.58% at tt, 5.53% and 8.19% at ss_cold, seeds 2 and 4 at both corners), each on range 0, whose three points move together with that range's gain. Without mismatch every corner reads within 1.08% (table above). A part whose range 0 reads beyond 5% must be corrected by a host that knows range 0's gain, for example from a second reference film on range 0; the converter does not trim ranges apart.

### Drawn mirror

| parameter | value |
|---|---|
| size | 107.1 um x 307.3 um |
| area | 32,906 um2 |
| trim span about its centre | 20.84% to 20.86% over the three corners (mirror configuration, extracted) (at least 20%) |
| trim steps | 1.11% to 1.73% over the three corners (mirror configuration, extracted) |
| wiring capacitance | 5,486 fF (extraction) |

The layout is plotted in doc/mirror_layout.png. doc/transfer.png plots every range's frequency and its error against the 1/R line at the three corners, and doc/calibration.png the picked code and calibration error at the corners and over the mismatch record (tools/plot_transfer.py on the trim bench's logs of the clean-clone run above, and tools/plot_calibration.py on those of an earlier run at the former integration step and on the mismatch runs; `make transfer-plot` and `make calibration-plot`).
