# Calibration-time bench hung at time zero

The first run of the calibration-time bench with a valid period table never returned and held one core. The oscillator model started at t = 0, before reset had given the trim code a value, and an unknown index into the period table reads as zero. The model then toggled osc with a zero delay for ever, so simulated time never reached the reset. The model now waits while the code is unknown and stops with an error on a period that is not positive.
