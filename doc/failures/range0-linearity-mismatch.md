# Range 0 past 5% under mismatch

make mismatch ran the trim bench (search through the logic, calibration point, the twelve linearity points) for 8 fixed seeds at tt and at ss_cold, on the schematic cells with the extracted mirror (doc/mismatch.md). Calibration stayed within 1.11% in all 16 runs, but the linearity error passed 5% of reading in 4: seeds 2 and 4 at both corners, 5.71% and 7.58% at tt, 5.53% and 8.19% at ss_cold. In each the worst point is on range 0, and the three range-0 points move together (seed 4 at ss_cold: +6.43, +7.79 and +8.19%), so the error is range 0's gain against range 2, which calibration cannot see. The other ranges stay within 3.6% in every seed.

The cause is the spread of range 0's gain, whose sigma the gains bench puts near 3.5% (stretch row gain_spread_r0): range 0's output is a single 20/0.5 unit against the ten-unit diode, and in subthreshold its current mismatch is about gm/I times its threshold spread. A unit of four times the area took that sigma from 3.30% to 2.08% in a private copy of the mirror at tt, which would still leave 3 sigma above 5%. Not fixed: a larger range-0 unit needs a new layout of the mirror and more diode headroom at ss_cold, and a sigma low enough for 5% at 3 sigma needs more than that, such as a range-0 trim of its own. The record keeps the four seeds as misses, and signoff/pending lists them.
