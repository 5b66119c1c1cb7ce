# Trim bench past its time-out

In a clean-clone CI run the trim bench had not finished at any corner after its 60 minutes, so cal_frequency and linearity had no value. At tt the search through the logic took 18 minutes, the calibration point 3, the twelve linearity points 25 with three workers, and the eight band ends were still running at 60 minutes: range 3 at 12.5 MOhm (0.4 MHz), the longest run, started last, after the linearity points, at 1 ns steps over 46 us. The machine ran all three corners and the other benches side by side on 8 cores.

The cause was the 1 ns step below 2 MHz (failure note on slow trim points), which made the slow points several times longer, with the linearity points and the band ends run as two pools one after the other, so the longest band end started late and ran alone. The bench now runs all twenty points in one pool, the costliest first by their step counts, and its time-out is 120 minutes a corner. The mismatch configuration, one worker a seed without the band ends, has 240.
