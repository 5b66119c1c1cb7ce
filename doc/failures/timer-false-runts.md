# False runts in the timer block bench

The first runs of the runt count reported 5 to 17 runts and up to 14 missed swaps at tt on the slow slopes. Rerun with 0.2 ns steps, the same swaps showed a full output swing. With the trapezoidal rule and 2 ns steps ngspice stepped over the comparator's snap, and at 0.7 ns steps it let the latch flip back between two time points. The runs over the slope range now use gear with trtol=1 and steps of at most 2 ns, which reproduces the fine-step waveforms for about 20% more CPU time.
