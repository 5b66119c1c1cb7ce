# Delay from the first-stage balance held the comparator chain's offset

The timer deck first took each loop delay from the ramp's crossing of the comparator's first-stage balance, the level that the calibration deck also gave the model as V_th. In two mismatch samples at ss_cold (model bench, seed 1 at 0 C and at 70 C) comparator a then read 48.6 ns at 0.233 mV/ns and 64.0 ns at 0.231 mV/ns, over twice the budget, and the bench failed. The first stage has a gain of only about one (its diode loads swing about 50 mV), so mismatch in the small devices of the gain chain moves the comparator's trip nearly as much as the first stage's own offset. In that sample at 0 C comparator a's static trip was 12.7 mV above vth and its first-stage balance only 3.4 mV above it, so the delay held about 9 mV divided by the slope.

Both decks now sweep each comparator's input with the other capacitor held high, so that the latch follows it, and read the static trip. The model takes the calibration deck's trip as V_th, and the timer deck measures the delay from its own reading of the trip. Over four samples at ss_cold (seeds 1 and 2 at 0 C and 70 C) the trips read 3.7 to 26.6 mV above vth, 5.6 to 15.2 mV above the first-stage balance, and every delay lay within twice its budget (the largest 10.0 ns at 0.23 mV/ns).
