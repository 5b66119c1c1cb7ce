# Trim search under mismatch

This file is written by tools/mismatch.py from the run folders under build/mismatch, and is not edited by hand.

The trim bench runs the search at 110 kOhm on range 2 and then reads the linearity points, once for each fixed mismatch seed at each corner. Figures come from the schematic cells with the extracted mirror. The band ends (0.83 R0 and 12.5 R0), which the sign-off run reads at every corner, are not run here, to keep the record within a session. A seed meets when its calibration error is at most 2% and its linearity error at most 5% of reading. A seed that misses, or fails with no figure, stays in the table as a miss. A seed whose run did not finish is listed as such and counts as neither met nor missed.

| corner | seed | code | cal_error_pct | linearity_error_pct | worst point | result |
|---|---|---|---|---|---|---|
| tt | 1 | 21 | 0.626 | 3.473 | range 0 hi (+3.47) | met |
| tt | 2 | 20 | 0.159 | 5.712 | range 0 lo (-5.71) | miss (linearity_error_pct over 5) |
| tt | 3 | 16 | 0.334 | 3.084 | range 3 hi (+3.08) | met |
| tt | 4 | 22 | 0.481 | 7.579 | range 0 hi (+7.58) | miss (linearity_error_pct over 5) |
| tt | 5 | 20 | 0.994 | 3.341 | range 0 lo (-3.34) | met |
| tt | 6 | 18 | 1.107 | 3.667 | range 0 hi (+3.67) | met |
| tt | 7 | 15 | 0.207 | 3.963 | range 0 lo (-3.96) | met |
| tt | 8 | 14 | 0.400 | 2.842 | range 1 hi (+2.84) | met |
| ss_cold | 1 | 28 | 0.897 | 3.995 | range 0 hi (+4.00) | met |
| ss_cold | 2 | 28 | 0.873 | 5.530 | range 0 lo (-5.53) | miss (linearity_error_pct over 5) |
| ss_cold | 3 | 24 | 0.115 | 3.533 | range 3 hi (+3.53) | met |
| ss_cold | 4 | 29 | 0.142 | 8.187 | range 0 hi (+8.19) | miss (linearity_error_pct over 5) |
| ss_cold | 5 | 27 | 0.391 | 3.039 | range 0 lo (-3.04) | met |
| ss_cold | 6 | 25 | 0.276 | 4.131 | range 0 hi (+4.13) | met |
| ss_cold | 7 | 23 | 0.270 | 4.140 | range 0 lo (-4.14) | met |
| ss_cold | 8 | 22 | 0.705 | 2.990 | range 1 hi (+2.99) | met |

## Summary

| corner | seeds | not finished | misses | worst cal_error_pct | worst linearity_error_pct |
|---|---|---|---|---|---|
| tt | 8 | 0 | 2 | 1.107 | 7.579 |
| ss_cold | 8 | 0 | 2 | 0.897 | 8.187 |

## Command

    make mismatch MISMATCH_JOBS=4
