# Loop delay fitted on the converter hid errors of C and V_th

The model once took its loop delay from whole-converter transients on range 2 at code 16, at five frequencies from 0.37 to 6.5 MHz, as the delay that turned the model's own I / (2 C V_th) into each measured period. Any error of C or V_th then reappeared as a delay of C V_th error / I, which is linear in 1/slope like the delay table itself, so the table cancelled it exactly and the agree bench, held on range 2 at nearly the same frequencies, could not fail. The delay now comes from the timer alone. The timer deck drives the drawn steering node with an ideal current at six ramp slopes from 0.25 to 7 mV/ns, with the film open so that the mirror's outputs carry no current, and takes each comparator's delay from the ramp's crossing of that comparator's static trip, extrapolated from 150 mV and 50 mV under it, to the hand-over. The agree bench holds the model against the transistors on range 3, where no term of the model is measured at the film.
