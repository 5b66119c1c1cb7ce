# Model charged the whole loop delay to the capacitor

With the loop delay measured on the timer alone, the model first took each half-period as C V_th / I + t_d. Through the delay the current still charges the capacitor and the steering node together, and the reset empties only the capacitor, so the steering node carries its share of that charge into the next half. Only C / C_charging of the delay, about 0.71 at tt (1.045 pF of 1.465 pF), lengthens a half-period. In the agree bench at tt (code 19, the model against the schematic blocks with the extracted mirror on range 3) the model read 0.107% low at 0.4 MHz and 0.907% low at 6 MHz that way. With the share it reads 0.002% to 0.210% low in the same run, the worst at 6 MHz.
