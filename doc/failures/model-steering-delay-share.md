# Model charged the whole loop delay to the capacitor

With the loop delay measured on the timer alone, the model first took each half-period as C V_th / I + t_d. Through the delay the current still charges the capacitor and the steering node together, and the reset empties only the capacitor, so the steering node carries its share of that charge into the next half. Only C / C_charging of the delay, about 0.71 at tt (1.045 pF of 1.465 pF), lengthens a half-period. In the agree bench at tt (code 19, the model against the schematic blocks with the extracted mirror on range 3) the model reads 0.001% to 0.210% low with the share, the worst at 6 MHz. Without it, recomputed from the same run's decks, it read 0.185% low at 0.4 MHz and 0.985% low at 6 MHz.
