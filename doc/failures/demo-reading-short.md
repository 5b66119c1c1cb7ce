# Demo read before the oscillator settled

`make demo` failed at tt in two runs with a drift of 0.105% between the halves of its reading. The deck ran 4 us at a 1 ns step, so its 6 rising edges gave 4 periods after the first, of 659.8 to 660.9 ns, and each half of the reading held two of them. At 316 kOhm on range 2 the period falls from about 661.5 ns to 660.8 ns over the first five periods while the mirror's gate line settles, and at the default tolerances the step scatters the periods (the whole bench's range 2 run at a 0.5 ns step read 660.1 to 661.2 ns), so two short halves taken early saw both.

The demo now runs the whole bench's range 2 transient: 6 us at reltol 1e-4 and trtol 1 with the step capped at 3 ns, which gives 9 periods, of which the last 8 are read. Two runs of `make demo` at tt then read 1.51315 MHz each, with periods settling from 661.5 to 660.8 ns and halves 0.026% apart (schematic cells with the extracted mirror).
