Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below names a failing case, worked by hand from the PDK's model files, and the fix that the circuit now carries. The last column names the bench or run that shows the fix, or the part of the design that is not built yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With 40 dB of supply rejection the film voltage moves 0.9% of 400 mV between 1.62 V and 1.98 V, and the comparator trip point moves as much again. The supply budget summed to 1.5% against a limit of 1%.
     - At least 52 dB from vdd to the film voltage and to the trip point. The supply budget is 0.9%.
     - supply bench (row supply_shift); vhold_block prints psrr_db, timer_block prints trip_shift_mv
   * - R2
     - high
     - A native pass device with a fixed OTA load needs a gate near 40 mV at ff_hot on ranges 0 and 1, below the OTA's output floor, so the pin reads 8 to 22% high.
     - The OTA load is the pass device's type at its current density, and the tail is a copy of the film current. The residue V_r/A is one fraction on every range and calibration removes it.
     - vhold_block prints pin_error_pct and gate_v at 0.83 R0 ss_cold and 12.5 R0 ff_hot; trim bench linearity points
   * - R3
     - high
     - The diode's drain sits at its own V_SG, which moves 0.4 V between ranges 0 and 2, while fixed output cascodes hold the outputs still. The range-0 ratio moves 1 to 10%.
     - Diode and outputs are cascoded on one gate voltage from a small diode fed by a copy of the film current.
     - mirror_block prints each range's ratio error at both decade ends
   * - R4
     - high
     - 60 uA of comparators give about 5 ns of delay at 4.5 mV/ns and 13.5 ns at 0.5 mV/ns, so every 10 R0 end reads 3.2% off.
     - Limited-swing first stage, 90 uA for both comparators, budget 2 ns and 5 ns.
     - timer_block prints the delay at 0.35, 0.5, 5 and 6.5 mV/ns and on voltage ramps at 4.5 and 0.5 mV/ns; trim bench linearity_error_pct
   * - R5
     - medium
     - Code 16 gave 0.966 of nominal, so ss_cold needed codes near the top of the range and the function row read -17%.
     - Trim spans 0.86 to 1.30, code 16 gives 1.04, no step exceeds 1.7%.
     - mirror_trim prints trim_lo, trim_hi, trim_span_pct and every step; trim bench prints the picked code at each corner; whole bench
   * - R6
     - medium
     - One fixed OTA tail left a window of 1.4 to 1.75 between settling at 110 kOhm and 45 degrees at 1.25 MOhm, narrower than the corner spread of gm/C.
     - The OTA tail is a copy of the film current plus a floor, so the loop's unity-gain frequency tracks the pin pole.
     - loop bench (row loop_stability, 16 points)
   * - R7
     - medium
     - Unselected outputs cut off by their cascodes alone leak about 12.5 nA into 0.5 uA at 10 kOhm on range 0 at ff_hot.
     - An unselected output has its mirror gate and its cascode gate at vdd.
     - mirror_block prints leak_pct; trim bench linearity at ff_hot
   * - R8
     - medium
     - With no oscillation the search waits for two edges before its timeout starts, so it hangs with the clock running.
     - The timeout starts when the trial bit is set and covers the skipped cycles. A timed-out step counts as slow and sets err.
     - logic bench in Icarus (no oscillation: done and err within a bounded time and the clock stopped; the first timed-out step ends exactly 2 + 256 + 1023 clocks after release), row logic_bench; unit tests of the Python search
   * - R9
     - medium
     - Both capacitors above threshold assert S = R = 1, both NOR outputs fall, and no capacitor charges.
     - The phases come from one latch output. Start-up is shown from all nodes at 0 V and from both capacitors above threshold.
     - startup bench (both initial states); timer_block prints start_both_high_ok
   * - R10
     - medium
     - The calibration row, which holds on the extracted core, had no configuration that extracts the drawn mirror.
     - The mirror's layout key makes every row simulate its extraction, and a configuration of kind analog holds its DRC, LVS and one row.
     - signoff/mirror.toml (DRC, LVS, extraction, row trim_span on the extraction) and the mirror's extracted key in signoff/dialrange.toml, so every converter row simulates the drawn mirror
   * - R11
     - medium
     - Waiting for the film loop to settle at every point cost about 310 CPU-minutes for the whole sign-off.
     - Transients start from the DC operating point with the timer's phase held and measure a few periods.
     - every top-level bench; CPU times in the README
   * - R12
     - low
     - The OTA offset was benched only at the highest tail, where the load's share of the offset is smallest.
     - The offset bench runs at the lowest tail (10 MOhm on range 3), and since R19 at the highest as well.
     - ota bench (row ota_offset)
   * - R13
     - low
     - The osc port was taken as a 5 pF pin, which costs 45 uA at 5 MHz.
     - osc drives a flip-flop input and 50 fF. The current budget is 196 uA.
     - current bench (row supply_current)
   * - R14
     - high
     - Make-before-break steering shares the full capacitor's charge with the empty one, so each half-period starts near 0.25 V.
     - Non-overlapping phases disconnect the full capacitor and release the empty one from reset before it is connected.
     - timer_block prints vempty_mv; trim bench calibration and linearity

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - At power-up the film current is zero and the OTA tail is the 2 nA floor alone. It slews a compensated pass gate by about 3 mV/us, far too slowly for the period to settle 15 us after the ramp starts.
     - A start-up tail of about 0.5 uA flows while cal is high. The 2 nA floor stays for normal operation.
     - vhold_block prints startup_us with cal high and low; loop bench at 110 kOhm with cal high; startup bench
   * - C2
     - medium
     - When calibration ends and the host has selected range 3 at 10 MOhm, the 125-unit output's gate joins the diode's gate line from vdd and nearly stops the oscillator for tens of microseconds while done is already high.
     - The host waits a settling time after done, given in the datasheet and shown by a transistor transient from calibration to 10 MOhm on range 3.
     - handover bench (make handover, not a row yet): 88, 116 and 93 us at tt, ss_cold and ff_hot to within 0.5% of the settled period, schematic; the host wait is given in the datasheet, and the case stays listed as open until a row holds it
   * - C3
     - medium
     - On range 3 the gate line settles with a time constant of about three periods, so the first periods after release can differ from the settled value by several percent.
     - The mirror's cascode gate is driven harder and loaded less, so it settles in about 6 us at 40 nA. Range 3 runs longer, and a reading is refused unless the two halves of its last eight periods agree within 0.1%.
     - whole bench and trim bench linearity points (both refuse an unsettled reading)

Findings on the first circuit
-----------------------------

The first whole circuit was read as at a design review, with private simulations of the range gains under mismatch, the trim ends and the timer's waveforms. The plan was then changed, and a reading of the changed plan added R24 to R26.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15
     - medium
     - No schematic carried wire loads, so the mirror's gate line, the steering node and the comparator inputs were simulated bare.
     - Wire-load capacitors beside the nets, each with the length assumed, at 0.1 fF/um. The nets between blocks carry theirs in the top cell. The drawn mirror has none in its schematic, because its extraction carries its own.
     - every row of the sign-off run, rerun with the loads and the extracted mirror
   * - R16
     - high
     - Supply shift at 3 MOhm read 1.43% at ff_hot, because the single-ended comparator handed the latch a trip point that moved 5.8 mV with vdd. A cascoded variant left a runt swap at ss_cold, and the delay at ss_cold was 2.5 ns.
     - The comparator has gain ahead of the latch and positive feedback, so the latch's logic threshold no longer moves the trip point and no ramp leaves a partial swing.
     - supply bench, row supply_shift at every corner (figures in the README). timer_block prints trip_shift_mv, the delay and the runt and missed-swap counts over at least 64 periods at 0.35, 0.5, 5 and 6.5 mV/ns with the steering node at 165 fF. At ff_hot (schematic, signoff sim) the trip point moved 0.1 mV over 1.62 to 1.98 V, and the 0.35 mV/ns run counted 88 periods with no runt and no missed swap before the run reached the bench's 30-minute limit on a loaded machine, so the faster ramps at ff_hot have no figure from this bench version. An earlier version at ss_cold printed no runt at any of the four ramps, a delay of 1.82 ns at 4.5 mV/ns and 3.43 ns at 0.5 mV/ns. The first comparator's runt case (ss_cold, 10 kOhm on range 0, code 25) ran 18 clean periods in a private run. Corner crossings in doc/crossings.md.
   * - R17
     - medium
     - The trim spanned 19.9% about its centre, and ff_hot picked code 3, too near the end for range-2 mismatch.
     - Trim weights of 2.17, 1.09, 0.54, 0.27 and 0.136 units on a fixed 7.69 (R24).
     - mirror configuration, row trim_span on the extraction; trim bench prints code_from_bottom and code_from_top at every corner
   * - R18
     - high
     - Range 0's gain against range 2 has a sigma near 2.8% under mismatch, so a few percent of parts would read beyond 5% on range 0, and no row sees it.
     - A gains bench measures each range's gain against range 2 under 30 fixed-seed samples at tt and ss_cold, and the datasheet gives the sigma of each range. The spread was not reduced. A doubled OTA input pair took range 0 only from 3.30% to 3.28% and cost 0.7 degrees of phase margin at ff_hot, because most of the offset comes from the load, which must stay at the pass device's density. The range-0 output unit dominates (2.68% of the 3.30%). A 40/1 unit (four times the area) gave 2.08% in a private copy but needs a diode V_SG of 1.095 V at ss_cold against 1.066 V now, and a new layout. A series-parallel ladder of sixteen 16.4/0.5 fingers, drawn and extracted, read 1.43% at tt and 1.40% at ss_cold, but its ratio moved by 22% over range 0's decade at ss_cold (model bench range points), because a stack does not follow the 0.5 um diode over a decade of current, so it was not kept; a smaller spread needs the whole array scaled.
     - gains bench, stretch rows gain_spread_r0, r1 and r3 (30 samples at tt and ss_cold, extracted mirror): range 0 3.52% and 3.67%, range 1 1.41% and 1.45%, range 3 1.02% and 1.02% in the clean-clone CI run; datasheet, spread under mismatch. make mismatch (doc/mismatch.md) shows the cost: linearity over 5% on range 0 in 4 of 16 seeds (worst 8.19% at ss_cold), listed in signoff/pending
   * - R19
     - medium
     - The OTA offset sigma is larger at its highest tail (range 0) than at its lowest, so the bench looked at the better end.
     - The ota bench runs at both ends of the tail.
     - ota bench, row ota_offset at range 0 and range 3
   * - R20
     - medium
     - The loop bench broke the film loop in series between vset and the OTA input, which hid the loop from the OTA tail through vset that rang at 3 MHz on range 0.
     - The loop bench also takes the return ratio of the loop through vset, -v(vset)/v(vset_hold) with the film loop closed, and where it reaches unity its margin enters phase_margin_deg. It prints vset_loop_db, the largest return ratio of that loop.
     - loop bench. A copy of the project with the vset capacitor removed read 24.0, 27.4 and 16.4 degrees at tt, ss_cold and ff_hot (schematic, loop bench through signoff sim), where the circuit reads 49.7 degrees at tt. A transient of the whole circuit at 1 kOhm on range 0 at tt without that capacitor swung the pin from 1 mV to 208 mV. The planted fault taps_vset_decoupling_dropped keeps the case in every sign-off run.
   * - R21
     - low
     - The startup bench's case with both capacitors above threshold started with the supply off, so the comparators were off and S = R = 1 was never exercised in the whole circuit.
     - That case starts with the supply up, both capacitors at 0.7 V and the latch unset.
     - startup bench, period_error_pct_high
   * - R22
     - low
     - After calibration, range 3 at 10 MOhm nearly stops for about 14 us and settles to 0.5% only after 88 to 116 us.
     - A host wait of 150 us after done and after every range change, given in the datasheet's host protocol. No row of the specification holds it.
     - make handover (recorded on the first circuit's schematic, 87.9, 115.6 and 92.6 us), datasheet
   * - R23
     - low
     - A shorted sensor pin runs the timer far above 6 MHz with about 1.9 mA, and an open pin stops osc.
     - The datasheet tells the host to read over 6 MHz or no edge as out of range.
     - pins bench at tt (70.6 and 162.7 MHz with 1.87 mA shorted, no edge open), datasheet
   * - R24
     - high
     - With the first weights, a fixed diode part that keeps four steps of margin at ff_hot leaves a span of 19.3%, and one that meets 20% leaves ff_hot at code 1.
     - Weights of 2.17, 1.09, 0.54, 0.27 and 0.136 units on a fixed 7.69, with the widths of bits 2 to 4 set on the mirror bench so that every step lies between 1.1% and 1.8%.
     - mirror configuration on the extraction: span 20.86%, 20.86% and 20.84% at tt, ss_cold and ff_hot, steps 1.11% to 1.73%. In the clean-clone CI run the logic through d_cosim picked code 19 at tt, 27 at ss_cold (4 steps from the top) and 11 at ff_hot (11 from the bottom)
   * - R25
     - medium
     - A part whose mid-scale step is 3% keeps code 15 at -2.06% where code 16 reads +0.88%, which fails the 2% limit.
     - After the last bit the search chooses between the final code and the next one up by the count nearer 352, and counts code 0 again where it ends there.
     - logic bench in Icarus (both 3% mid-scale steps, ties, code 0 recounted, both ends), row logic_bench; the trim bench runs the logic itself through d_cosim against the whole circuit (code 19 at tt, the same code as the Python search); unit tests of the search. make mismatch (8 fixed seeds at tt and ss_cold through the logic, doc/mismatch.md): calibration within 1.11% in all 16, codes 14 to 29 (the highest two steps from the top, at ss_cold seed 4).
   * - R26
     - medium
     - The comparator's tests stopped at 0.5 and 5 mV/ns and the linearity points at 10 R0, while readings are valid from 0.4 to 6 MHz.
     - The comparator is designed and tested from 0.35 to 6.5 mV/ns, and the trim bench prints the band ends.
     - timer_block at 0.35, 0.5, 5 and 6.5 mV/ns, also at the four crossings (no runt or missed swap, doc/crossings.md); trim bench band_error_pct. The point at 12.5 MOhm on range 3 at ss_cold that gave no reading was an integration artefact (failure note on slow trim points), and the trim bench's points below 2 MHz now step at 1 ns at most; in the clean-clone CI run every band end read at every corner, worst 1.131%. The model bench takes the loop delay against the ramp slope.

Findings on the signed-off converter
------------------------------------

The signed-off converter was read again with its netlists, benches, model, logic, flow and layout script, the README's commands were run as a new user would run them, and short trials of the film loop and of the model's delay fit were made. The changed plan (start-up path, range accuracy, model, CPU and power-down) was then read once more, which added R37 to R41 from estimates worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R27
     - high
     - ``make demo`` failed on a clean clone at tt: its 4 us run at a 1 ns step gave four periods whose halves differed by 0.105%, against the 0.1% drift test. CI never ran the demo, and no row uses the demo, handover or pins benches.
     - The demo runs the whole bench's range 2 transient, 6 us at a 3 ns cap with reltol 1e-4 and trtol 1, and takes its reading from eight settled periods, with the drift test unchanged (failure note on the demo's short reading).
     - .ci/run runs ``make test`` and ``make demo`` as the README gives them. In the clean-clone run both passed, the demo reading 1.5131 MHz at tt (schematic cells with the extracted mirror), and ``make demo`` passed twice in a row in the step trials.
   * - R28
     - high
     - With cal low the film loop has no start-up path: the OTA tail is the 2 nA floor, and the 1.5 uA kick flows only while cal is high. In the vhold block's fixture at tt with 110 kOhm and cal low the pin sat near 0.3 mV from 20 to 300 us. An open film that returns, a supply dip without a reset and the hand-over from calibration all start from that state, and every top-level bench starts from the held operating point.
     - Not built yet. A start-up current on the loop's error (pin below about 0.8 V_r, let go with hysteresis before V_r) replaces the kick switched by cal, and a restart bench with cal low holds the host wait of 150 us at every corner.
     - not built yet; signoff/pending lists restart
   * - R29
     - high
     - The model's loop delay was fitted on the whole converter on range 2, and the agree bench compared range 2 at nearly the same frequencies, so agreement could not fail: C times V_th 10% high, 20% low or 40% high was absorbed into fitted delays of -382 to +351 ns.
     - The loop delay comes from the timer alone: a deck of the converter with its film open, so that the mirror's outputs carry no current, drives the drawn steering node with an ideal current at six ramps from 0.25 to 7 mV/ns, and takes each comparator's delay from the ramp's crossing of its static trip to the hand-over. The model takes each comparator's static trip as V_th and charges C / C_charging of the delay to a half-period. A negative delay fails the model bench, and the worst delay against its budget is the row loop_delay (at most twice). The agree bench holds the model against the transistors on range 3, on which no term is measured, and the model bench prints the model at every linearity point and band end of the trim bench. The planted fault model_capacitor_scaled takes the model's C 10% high.
     - agree bench, row model_agreement at tt: 0.185% in the clean-clone CI run (range 3 at 0.4 to 6 MHz, code 19, model against schematic cells with the extracted mirror); without the C / C_charging share of the delay the same decks gave 0.985% (failure note on the steering node's share). The planted fault model_capacitor_scaled read 9.272% in that run and was caught. Model bench: row loop_delay at 1.21, 1.31 and 2.39 times the budget at tt, ss_cold and ff_hot, missed at ff_hot and listed in signoff/pending; the datasheet tables the model against the trim bench at every linearity point and band end of each corner, differences of at most 0.21 points.
   * - R30
     - medium
     - The trim bench put 110 kOhm on both the test pin and the sensor during the search and the calibration point, so a cal line that never reached the pin select gave the same code and error. search_err was printed and judged by no row.
     - The sensor carries 1 kOhm while cal is high, in the search and at the calibration point. The trim bench also reads 110 kOhm on the sensor with cal low at the picked code and prints it against the calibration point (sensor_vs_cal_pct). search_err is a row of the converter's configuration.
     - trim bench, rows cal_frequency and search_err. In a private copy whose pin select's cal input was tied to vss, the trim bench at tt (schematic cells with the extracted mirror) ended its search at code 1 with err clear, because the 162 MHz oscillator aliases in the logic's count, and read 162.2 MHz at the calibration point, so cal_frequency fails (3,469% against 2%). In the clean-clone CI run search_err read 0 at every corner, and the sensor read 0.508%, 0.352% and 0.664% below the calibration point at tt, ss_cold and ff_hot.
   * - R31
     - medium
     - The loop's worst point is the calibration kick (46.0 degrees at ff_hot on the schematic, 45.8 on the extracted mirror), a 15:1 copy from a 4/4 diode into a 7.5/0.5 device. 1.3 and 1.6 times the kick gave 45.03 and 44.47 degrees, and no bench samples it.
     - Not built yet. The start-up copy is made of devices of the floor diode's length, and the loop bench's worst regulated point under 20 fixed-seed samples at ff_hot becomes a row.
     - not built yet; signoff/pending lists loop-mismatch
   * - R32
     - medium
     - Every converter row simulates the merged extraction, which no LVS sees, and the merge was checked once by one supply current.
     - make extract reads the merged netlist back and compares it with Magic's: each class of model, length, gate, body and drain-source pair must keep its summed width times m, and m must equal the kit's mult. Any difference removes the merged file and fails the target.
     - make extract in .ci/run (418 extracted devices in 89 merged ones, every class equal); unit tests with a dropped finger, a finger on other terminals, another length, an extra device and a kept dummy, each of which must fail
   * - R33
     - high
     - Range 0's gain against range 2 spreads with a sigma of 3.52% at tt and 3.67% at ss_cold (30 samples), and the mismatch record has 4 of 16 seeds beyond 5% of reading on range 0 (worst 8.19%).
     - Not built yet. Every range's gain sigma at most 1.5% at tt and ss_cold, designed to 1.2%, from a larger range-0 output that tracks the diode and a smaller share of the OTA offset.
     - gains bench, stretch rows gain_spread_r0, r1 and r3; signoff/pending lists range0-spread and linearity-mismatch
   * - R34
     - medium
     - The sign-off took 1,549 s on 8 cores on one machine and 3,857 s on another, about three CPU-hours, mostly transients whose print step capped the time step at a 600th to a 1,500th of the period. On a 2-core machine CI would pass its two hours.
     - Every top-level transient runs at reltol 1e-4 with its step capped at a 200th of the period and never over 3 ns, with trtol 1 where the edges need it, and range 3 of the whole bench runs only as long as its settling needs. Every transient bench prints its time steps and CPU (``rusage``), tools/bench_cost.py tables them, and each figure was read again with the step caps halved (README, Integration step).
     - README bench cost table from the clean-clone CI run: .ci/run 1,568 s on 8 cores and 10,118 CPU seconds in all, the top-level benches 1,399,404 steps. At tt the five top-level benches took 58% of their former steps and 66% of their CPU (doc/steps.md). No figure moved by more than its stated step noise with the step caps halved. Half of the former CPU is not reached, which signoff/pending lists as signoff-cpu.
   * - R35
     - low
     - Bench gaps: held.inc starts capa at 0.25 V against a ramp mean of 0.32 V, the supply bench runs 3 MOhm for 10 us against the 11.1 us that the trim bench allows, the startup row judges one period, the timer block bench loads the steering node with 165 fF against about 0.42 pF drawn, and the pins carry no pad leakage.
     - Not built yet. Each bench mended, and the board carries an analog pad's leakage at each pin.
     - not built yet; signoff/pending lists bench-gaps
   * - R36
     - low
     - The drawn mirror is not common-centroid in y, because its rows' met2 buses differ in track count (row pitches of 25.87 to 30.37 um put group centroids up to 2.48 um below the centre row), and the layout plot does not show which finger belongs to which device.
     - Not built yet. Equal bus heights in every row, and a plot that colours each group.
     - not built yet; signoff/pending lists mirror-centroid
   * - R37
     - high
     - A kick switched on the loop's state (tail copy near zero, OTA output at its rail) raises the OTA's gm to about 19 uS at 10 MOhm on range 3, about 9 degrees of margin, and can hold itself on in a one-sided limit cycle.
     - Not built yet. The kick is switched on the loop's error with hysteresis, the loop bench adds kick-on points at 0.83 R0 and 12.5 R0 of range 3, and restart is judged against the held period of the same film.
     - not built yet; signoff/pending lists restart
   * - R38
     - high
     - In power-down, range 3's gate line and cascode gate start from vdd on wake and take some 60 us, and pd raised before done would end the search at code 31 with err.
     - Not built yet. A precharge from a replica on wake, and pd before done restarts the search.
     - not built yet; signoff/pending lists power-down
   * - R39
     - high
     - Diode copies for range 0 that are switched off by their gates alone leak nanoamperes into range 3's 32 nA at ff_hot, and fixed tail and cascode-bias copies fall to a twentieth of the film current on range 0.
     - Not built yet. Whole diode slices, each with its trim, its cascode with both gates at vdd when off, and its share of the tail and cascode-bias copies.
     - not built yet; signoff/pending lists range0-spread
   * - R40
     - medium
     - The range budget left out range 2's own 25-unit output (0.64%), range 1 reads 1.41 to 1.45% against a 1.5% gate whose 30-sample sigma is uncertain by 13%, and four times the OTA pair gives 0.43 mV, not 0.4.
     - Not built yet. Each range is budgeted as its output, range 2's output, the offset term and the measured residual in squares, to 1.2%.
     - not built yet; signoff/pending lists range0-spread
   * - R41
     - medium
     - A restart row of five cases each run to 150 us at every corner would cost about three CPU-hours at a 200th of a period.
     - Not built yet. Each restart run ends once settled plus a fixed count of periods, and every new bench enters the README's cost table before its row lands.
     - not built yet; signoff/pending lists restart
