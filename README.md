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

Every figure below comes from one run: `signoff run signoff/dialrange.toml` in .ci/run on a clean clone with an empty HOME, which ended in SIGNOFF PASS for both configurations. A later clean-clone run of .ci/run, after the model bench gained its period jitter runs and the longer benches their longer time-outs, again ended in SIGNOFF PASS for both and printed the same text for each of the 19 rows. Every block is simulated from its schematic with estimated wire loads, except the mirror, which is simulated from its extracted layout (Magic's capacitance-only extraction, fingers merged). The trim bench runs the calibration logic itself through d_cosim (Icarus inside ngspice) against the whole circuit. A row is met when it holds at every corner that the limits name.

| row | figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| function_typical, function | whole.error_pct | at most 20% | 4.30 | 13.95 | 7.59 | schematic |
| cal_frequency | trim.cal_error_pct | at most 2% | 0.522 | 0.695 | 0.330 | schematic, extracted mirror |
| linearity | trim.linearity_error_pct | at most 5% of reading | 0.777 | 1.081 | 0.992 | schematic |
| overlap | model.overlap_pct | at least 10% | 43.17 | 43.44 | 44.13 | model |
| overlap_mismatch | model.overlap_pct, 20 samples each at 0 C and 70 C | at least 10% | | 33.62 to 43.21 | | model |
| supply_shift | supply.shift_pct | at most 1% | 0.150 | 0.057 | 0.310 | schematic |
| startup | startup.period_error_pct | at most 2% | 0.050 | 0.118 | 0.055 | schematic |
| bias_startup | startup.bias_settle_us | at most 12 us | 7.69 | 7.22 | 7.57 | schematic |
| calibration_time | model.cal_done_us | at most 80 us | 53.67 | 55.01 | 53.35 | model with the logic in Icarus |
| supply_current | current.idd_ua | at most 300 uA | 213.9 | | | schematic |
| model_agreement | agree.error_pct | at most 1% | 0.199 | | | model and schematic |
| ota_offset | ota.offset_mv, sigma of 30 samples at range 0 and range 3 | at most 1 mV | 0.856, 0.770 | | | schematic |
| loop_stability | loop.phase_margin_deg | at least 45 deg | 49.5 | 54.7 | 45.8 | schematic |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 | 0, 0 | | | Icarus |
| logic_setup_slack, logic_hold_slack, logic_routed | flow | at least 0 ns, 0 | 9.970, 0.193, 0 | | | routed logic, slow and fast Liberty |
| resolution (stretch) | model.resolution_pct | at most 0.1% | 0.0114 | 0.0139 | 0.0120 | model, estimate |
| trim_spread (stretch) | model.untrimmed_error_pct | at most 20% | 4.54 | 14.20 | 7.05 | model |
| gain_spread_r0, r1, r3 (stretch, project) | gains.gain_pct_rN, sigma of 30 samples | at most 2% | 3.52, 1.41, 1.02 | 3.67, 1.45, 1.02 | | schematic; range 0 missed |

The logic picked code 19 at tt, 27 at ss_cold (4 steps from the top) and 11 at ff_hot, and was done 44.9, 46.1 and 44.6 us after the start of the run. The band ends (0.83 R0 and 12.5 R0 of every range) read within 0.855%, 1.126% and 1.131%, with no point missed. doc/transfer.png plots every range's frequency and its error against the 1/R line at the three corners, and doc/calibration.png the picked code and calibration error at the corners and over the mismatch record. The planted faults are the vset decoupling capacitor left out (loop_stability), the range 1 tap select wired to the range 0 tap (overlap), the compare point off by one in the logic (logic_bench), and two trim gate lines swapped in the layout (LVS of the mirror); each was caught in that run.

`make mismatch` (outside CI, doc/mismatch.md) ran the trim bench for 8 fixed seeds at tt and ss_cold: calibration within 1.11% in all 16, but linearity over 5% in 4, each on range 0 (worst 8.19% at ss_cold), which signoff/pending lists.

signoff/mirror.toml ends in SIGNOFF PASS: DRC clean in both decks, LVS match (121 devices, 17 ports), 5,486 fF of wiring, trim_span 20.86%, 20.86% and 20.84% on the extraction, and its planted layout fault caught by LVS.

signoff/pending lists every open figure and item, each with its reason; CI prints it after the sign-off.

### Bench times

Wall time of each run in the later of those clean-clone runs of .ci/run, in seconds, from its folder's first and last file, with eight benches at a time on 8 cores and one ngspice thread each (the trim bench runs three of its points at once). The sign-off of the converter took 3,755 s and that of the mirror 37 s, and .ci/run took 3,857 s in all, twice the 30 minutes aimed at. Most of it is the trim bench: its search through the logic takes about 20 minutes at a 1 ns step, and its points below 2 MHz step at 1 ns at most.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| whole | 549 | 520 | 575 |
| trim | 3636 | 3568 | 3627 |
| supply | 927 | 938 | 934 |
| startup | 1555 | 1467 | 1441 |
| current | 115 | | |
| model (without its 40 samples) | 69 | 82 | 82 |

The logic's OpenROAD flow, which has no corner, took 6.7 minutes on 3 cores in that run. The startup bench's 26 minutes at tt are close to the 30 minutes a deck bench is allowed by default, and a clean-clone run on a machine shared with other simulations took it past that, so the startup, supply and whole benches allow 60 minutes a run (failure note on the start-up bench's time-out).

### Integration step

The top-level benches use the trapezoidal rule with a step bounded by a share of the period. At 0.5 MHz the osc output rings past the rails by up to 0.13 V at a 600th of the period, which is numerical: at 1 MOhm on range 2 at tt the reading was 0.49460 MHz at that step and 0.49495 MHz at a step four times finer. Below 2 MHz the trapezoidal rule at that step also let a swap come early or late in a few runs, and gear held the latch half set in one, so the trim bench's points below 2 MHz step at 1 ns at most with trtol 1 (failure note on slow trim points). The search through d_cosim steps at 1 ns, because the logic reads every edge on its 50 MHz clock.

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
| signoff/pending | every row and part of the specification that is not met or not built yet |

## Set-up

The tools come with the machine: ngspice 45, Magic, Netgen, KLayout, the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Python packages come from PyPI into build/venv (pytest, matplotlib and gdstk), and `make venv` installs them.

Run the whole circuit at tt with 316 kOhm on range 2 and print its frequency (this draws and extracts the mirror first):

    make demo

Pass the tests (the unit tests of the measurement code, the search, the netlist merge and the record generators):

    make test

Other targets: `make layout` draws the mirror into build/gds/mirror.gds, `make extract` extracts and merges it, `make crossings` and `make mismatch` run the records outside CI, and `make handover` runs the host-wait transient.

`bash .ci/run` installs the packages, builds the gm/ID tables, draws and extracts the mirror, passes the tests and runs `signoff run` on every configuration in signoff/, then prints the open items of signoff/pending.
