# Model leaves out the charge of the switching edges

Against the timer deck's own periods at the same ideal current, the model's period was 0.22% to 0.32% long, 0.26% at 0.25 mV/ns and 0.32% at 7 mV/ns (model bench decks at tt as the agree bench ran them, film open in the timer deck). The capacitor's voltage at the hand-over agreed with the comparator's static trip plus slope times delay within 0.7 mV, so the delay and threshold terms hold. The charge per volt that the deck's period implies, I T / (V_a + V_b), was 1.041 to 1.042 pF, against 1.0445 pF that the calibration deck takes from its AC run at 0.32 V. The capacitance itself is not linear. AC runs of capa at levels from 0.02 to 0.52 V with the calibration deck's holders (tt, code 16) read 1.070 pF at 0.02 V, 1.0445 pF at 0.32 V and 1.028 pF at 0.45 V, which makes the charge to 0.505 V 0.531 pC, 0.6% above 1.0445 pF times 0.505 V. A half-period therefore takes about 5 fC less from the current than the capacitor holds at the hand-over. That is of the size of the charge that the steering switch (W 2 um, L 0.15 um) hands in on its edges, its channel charge and the overlap charge of the phase line, which the model leaves out.

The two errors nearly cancel, and on range 3 the model read 0.21% low at 6 MHz and 0.02% low at 0.4 MHz (agree bench, tt, code 19, against the schematic blocks with the extracted mirror). The model is not corrected, because a charge term taken from the timer deck's period would absorb any error of C. Measuring the switch charge on its own, with the capacitor held at the threshold while the phase lines swing, is the next step if the agreement has to close further.
