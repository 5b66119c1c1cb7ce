# vhold offset at the lowest tail

The first cut of the OTA had a 100 um by 1 um input pair and 50 um by 2 um loads, with a 200 um pass device. At 10 MOhm on range 3 the ota bench gave an offset sigma of 1.43 mV over 30 mismatch samples at tt, against the 1 mV limit of the specification. Growing either the pair or the loads fourfold alone gave 1.14 mV, which showed that both share the offset about equally in weak inversion. The pair was grown to 240 um by 2 um and the loads to 120 um by 2 um, with the pass device at 480 um by 2 um to keep the load at its current density, and the sigma fell to 0.80 mV. The larger pass gate slows the loop, so the 110 kOhm settling time and the start-up time grew, as listed in the vhold block results.
