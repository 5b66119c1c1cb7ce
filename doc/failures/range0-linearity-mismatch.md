# Range 0 past 5% under mismatch

make mismatch ran the trim bench (search through the logic, calibration point, the twelve linearity points) for 8 fixed seeds at tt and at ss_cold, on the schematic cells with the extracted mirror (doc/mismatch.md). Calibration stayed within 1.11% in all 16 runs, but the linearity error passed 5% of reading in 4: seeds 2 and 4 at both corners, 5.71% and 7.58% at tt, 5.53% and 8.19% at ss_cold. In each the worst point is on range 0, and the three range-0 points move together (seed 4 at ss_cold: +6.43, +7.79 and +8.19%), so the error is range 0's gain against range 2, which calibration cannot see. The other ranges stayed within 3.6% in every seed.

The cause was the spread of range 0's gain, whose sigma the gains bench put at 3.52% at tt and 3.67% at ss_cold in the clean-clone CI run (stretch row gain_spread_r0, at most 2%): range 0's output is a single 20/0.5 unit against the ten-unit diode, and in subthreshold its current mismatch is about gm/I times its threshold spread. The OTA's offset adds a smaller share, because range 0's film voltage is the smallest (50 mV).

## Attempts

An earlier attempt is in the design review's record of this finding: a doubled OTA input pair took range 0 from 3.30% to 3.28% and cost 0.7 degrees of phase margin at ff_hot, and a 40/1 output unit (four times the area) gave 2.08% in a private copy but needs a diode V_SG of 1.095 V at ss_cold against 1.066 V, with a new unit for the whole array.

The attempts below changed only range 0's output, as a ladder of 0.5 um fingers in series and parallel that keeps the array's one finger length. Each ran the gains bench with its 30 fixed seeds on a private copy of cells/mirror.spice (`signoff sim signoff/dialrange.toml gains --corner tt --schematic`). On the 27 seeds that every attempt finished, the sigma of range 0's gain against range 2 at 3.16 kOhm was:

| attempt | range 0 output | sigma at tt | mean offset at tt |
|---|---|---|---|
| none (the drawn mirror) | one 20/0.5 finger | 3.64% | -0.13% |
| 2 | two levels in series, two 20/0.5 fingers each (4 units of area) | 2.20% | +11.3% |
| 3 | four levels in series, four 20/0.5 fingers each (16 units of area) | 1.73% | +20.8% |
| 4 | four levels, four 16.4/0.5 fingers each | 1.48% | +1.8% |

Attempt 4 was drawn (columns of the main array from 37 to 39, the sixteen fingers in four common-centroid groups) and signed off as a layout: DRC clean and LVS matched at 136 devices. The first cut shorted the ladder's inner nets to vdd, because the array's bottom tap strip met every source, which had always been on vdd; a source off the rail must not reach those taps. On the extracted ladder the gains bench read a sigma of 1.43% at tt and 1.40% at ss_cold, with 2 of the 30 samples at tt losing a range when the operating point settled with the latch flipped.

It was not kept, because a ladder does not follow the diode over a decade of current. The model bench's range points at ss_cold (`signoff sim signoff/dialrange.toml model --corner ss_cold --samples 0`, extracted ladder) gave range 0 a mirror ratio of 0.1009 at 0.75 kOhm, 0.1040 at 1 kOhm, 0.1271 at 10 kOhm and 0.1288 at 18 kOhm, against 0.1186 to 0.1187 at every film for the single unit in the clean-clone CI run. The stack acts as one device of 2 um length, whose current against the 0.5 um diode changes with the level of inversion, so range 0's gain would move by 22% across its decade (1 to 10 kOhm); the gains bench, which reads one film, did not see it. The offsets above show the same: a 20 um stack carried 20% more than one unit at 3.16 kOhm.

## What is left

A larger range 0 that tracks the diode must be made of the diode's own fingers, which means either a diode and all outputs scaled up together or a longer unit for the whole array with more headroom at ss_cold. Neither is done, so gain_spread_r0 stays missed at 3.52% and 3.67% (its best figure, the drawn mirror), and the mismatch record's four misses stay listed in signoff/pending.
