# Taps bench read 13 to 22% tap error

After the vset decoupling capacitor went into the taps cell, the taps block bench printed tap ratio errors of 13 to 22% at every corner and crossing. It switched the ranges in one transient and averaged vset over 1 us windows that began 1 us after each switch, while the 10 pF capacitor behind up to about 130 kOhm of string settles in several microseconds on range 3. The bench now takes one operating point per range, because a tap ratio is a DC quantity, and reads errors under 0.001% at tt, ss_cold and ff_hot.
