# Logic and model a tick apart at a tie

In a clean-clone CI run, three of the model bench's 40 mismatch samples stopped. The first, at ss_cold, 0 C, sample 13, stopped with "the logic picked code 27 where the model's search picked 26". The model's search counted 356 ticks at code 26 and 348 at code 27 (periods of 222.717 ns and 217.733 ns, so 356.3 and 348.4 ticks over 32 cycles), 4 either side of 352, and kept the lower code as the tie rule says. The logic in Icarus counts with its window opening at whatever phase of the 50 MHz clock the oscillator model gives, so a count reads its period's floor or one tick more, and there it read 27 as the nearer code. Both codes lie within 1.2% of 4.545 MHz; the real counts put 27 nearer.

The cause is the model's check, not the logic: it took the search with every window opening on a tick as the only answer. The model bench now accepts a logic code only where the search reaches it with some of its counts read one tick higher (measure.reachable_codes, all 64 ways for the six counts), and fails on any other. The other two were alike: at 0 C sample 19 the logic picked 25 where the search kept 24 (real counts 354.8 and 350.1), and at 70 C sample 11 it picked 26 where the search kept 25 (353.8 and 350.9); for all three the reachable codes are the two that were picked and no other. The first sample's periods are kept as a test case (tests/cases/periods_tie_ss_cold.txt), whose reachable codes are 26 and 27 and no other.
