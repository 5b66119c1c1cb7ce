# Corner crossings

This file is written by tools/crossings.py from the run folders under build/crossings, and is not edited by hand.

Each block's shortest bench and the whole-circuit bench are run once at four crossings that the specification's ranges allow, outside sign-off. Figures come from the schematics with estimated wire loads, except mirror, which is simulated from its extracted layout. The limits are the budgets of the architecture, applied at every crossing.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high_supply | ss | 1.98 V | 0 C | high |
| fast_hot_low_supply | ff | 1.62 V | 70 C | low |
| slow_passives_low | ss | 1.8 V | 27 C | low |
| fast_passives_high | ff | 1.8 V | 27 C | high |

## Results

| row | figure | limit | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high | worst | status |
|---|---|---|---|---|---|---|---|---|
| bias_settle | bias_block.bias_settle_us | at most 12 us | 7.913 | 6.395 | 7.552 | 7.639 | 7.913 | met |
| tap_ratio | taps_block.tap_ratio_err_pct | at most 0.2 % | 0.0002003 | 1.11e-14 | 0.0001002 | 0.0003004 | 0.0003004 | met |
| film_psrr | vhold_block.psrr_db | at least 52 dB | 70.04 | 71.43 | 71.07 | 70.96 | 70.04 | met |
| film_settle | vhold_block.settle_us | at most 2 us | 2.477 | 3.359 | 3.295 | 2.493 | 3.359 | missed |
| gate_ceiling | vhold_block.gate_ceiling_margin_v | at least 0 V | 0.6013 | 0.5365 | 0.5678 | 0.5899 | 0.5365 | met |
| trim_span | mirror_trim.trim_span_pct | at least 20 % | 20.85 | 20.86 | 20.85 | 20.86 | 20.85 | met |
| loop_delay_fast | timer_block.delay_fast_ns | at most 2 ns | 1.802 | 1.957 | 1.9 | 1.906 | 1.957 | met |
| loop_delay_slow | timer_block.delay_slow_ns | at most 5 ns | 3.316 | 0.6338 | 3.395 | 2.471 | 3.395 | met |
| trip_shift | timer_block.trip_shift_mv | at most 1 mV | 0.05 | 0.1 | 0.3 | 1.05 | 1.05 | missed |
| timer_start_zero | timer_block.start_zero_ok | at least 1 | 1 | 1 | 1 | 1 | 1 | met |
| timer_start_both_high | timer_block.start_both_high_ok | at least 1 | 1 | 1 | 1 | 1 | 1 | met |
| timer_start_ramp | timer_block.start_ramp_ok | at least 1 | 1 | 1 | 1 | 1 | 1 | met |
| function | whole.error_pct | at most 20 % | 13.75 | 7.244 | 8.336 | 14.72 | 14.72 | met |

## Misses

The rows below missed their limit or printed no value at the crossing named.

- film_settle at slow_cold_high_supply: 2.477 (at most 2 us)
- film_settle at fast_hot_low_supply: 3.359 (at most 2 us)
- film_settle at slow_passives_low: 3.295 (at most 2 us)
- film_settle at fast_passives_high: 2.493 (at most 2 us)
- trip_shift at fast_passives_high: 1.05 (at most 1 mV)

## Other figures

These are printed by the benches for the record and hold no limit here.

| bias_block | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| t_seen | 5.694e-06 | 6.162e-06 | 6.1e-06 | 5.927e-06 |
| t_high | 6.015e-06 | 6.395e-06 | 6.336e-06 | 6.306e-06 |
| t_low | 7.913e-06 | 6.162e-06 | 7.552e-06 | 7.639e-06 |
| ib_floor_na | 70.9 | 138.3 | 104.3 | 93.18 |
| ib_cmpa_ua | 1.755 | 2.409 | 2.517 | 1.634 |
| ib_cmpb_ua | 1.755 | 2.409 | 2.517 | 1.634 |
| idd_bias_ua | 3.275 | 4.054 | 4.165 | 3.074 |

| taps_block | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| vth_mv | 499.3 | 499.1 | 499 | 499.3 |
| vset_mv_r0 | 49.93 | 49.91 | 49.9 | 49.93 |
| vset_mv_r1 | 99.85 | 99.81 | 99.8 | 99.85 |
| vset_mv_r2 | 199.7 | 199.6 | 199.6 | 199.7 |
| vset_mv_r3 | 399.4 | 399.2 | 399.2 | 399.4 |
| ivref_ua | 1.79 | 2.278 | 2.359 | 1.748 |

| vhold_block | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| pin_error_pct | -2.05 | -2.109 | -2.016 | -2.028 |
| gate_v_range0 | 0.5493 | 0.4709 | 0.5352 | 0.4929 |
| gate_v_range3 | 0.6975 | 0.5629 | 0.662 | 0.6207 |
| startup_us | 11.52 | 10.46 | 12.09 | 10.07 |
| startup_cal_low_us | no value | 57.21 | no value | no value |

| mirror_trim | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| trim_lo | 0.8221 | 0.8223 | 0.8221 | 0.8223 |
| trim_hi | 1.255 | 1.256 | 1.255 | 1.256 |
| trim_centre | 1.066 | 1.063 | 1.066 | 1.063 |
| trim_step_max_pct | 1.726 | 1.715 | 1.729 | 1.714 |
| trim_step_min_pct | 1.115 | 1.107 | 1.116 | 1.106 |
| trim_step_pct_1 | 1.132 | 1.124 | 1.134 | 1.123 |
| trim_step_pct_2 | 1.115 | 1.107 | 1.116 | 1.106 |
| trim_step_pct_3 | 1.159 | 1.15 | 1.16 | 1.149 |
| trim_step_pct_4 | 1.128 | 1.203 | 1.119 | 1.209 |
| trim_step_pct_5 | 1.186 | 1.178 | 1.188 | 1.177 |
| trim_step_pct_6 | 1.169 | 1.16 | 1.17 | 1.16 |
| trim_step_pct_7 | 1.216 | 1.207 | 1.217 | 1.206 |
| trim_step_pct_8 | 1.25 | 1.242 | 1.252 | 1.242 |
| trim_step_pct_9 | 1.247 | 1.238 | 1.249 | 1.237 |
| trim_step_pct_10 | 1.229 | 1.221 | 1.23 | 1.22 |
| trim_step_pct_11 | 1.279 | 1.27 | 1.281 | 1.269 |
| trim_step_pct_12 | 1.244 | 1.325 | 1.233 | 1.331 |
| trim_step_pct_13 | 1.313 | 1.304 | 1.315 | 1.304 |
| trim_step_pct_14 | 1.295 | 1.286 | 1.296 | 1.286 |
| trim_step_pct_15 | 1.349 | 1.34 | 1.351 | 1.339 |
| trim_step_pct_16 | 1.398 | 1.325 | 1.398 | 1.324 |
| trim_step_pct_17 | 1.387 | 1.377 | 1.39 | 1.376 |
| trim_step_pct_18 | 1.37 | 1.36 | 1.372 | 1.359 |
| trim_step_pct_19 | 1.428 | 1.417 | 1.43 | 1.416 |
| trim_step_pct_20 | 1.387 | 1.474 | 1.374 | 1.482 |
| trim_step_pct_21 | 1.469 | 1.46 | 1.472 | 1.459 |
| trim_step_pct_22 | 1.451 | 1.442 | 1.453 | 1.441 |
| trim_step_pct_23 | 1.514 | 1.504 | 1.517 | 1.503 |
| trim_step_pct_24 | 1.563 | 1.553 | 1.565 | 1.552 |
| trim_step_pct_25 | 1.563 | 1.553 | 1.566 | 1.551 |
| trim_step_pct_26 | 1.546 | 1.535 | 1.548 | 1.534 |
| trim_step_pct_27 | 1.614 | 1.603 | 1.618 | 1.602 |
| trim_step_pct_28 | 1.568 | 1.662 | 1.551 | 1.673 |
| trim_step_pct_29 | 1.667 | 1.658 | 1.671 | 1.656 |
| trim_step_pct_30 | 1.651 | 1.641 | 1.653 | 1.639 |
| trim_step_pct_31 | 1.726 | 1.715 | 1.729 | 1.714 |

| timer_block | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| point | 0.4998 | 0.4956 | 0.4995 | 0.4985 |
| trip_offset_mv | -0.175 | -4.375 | -0.475 | -1.525 |
| edge | 1.234e-05 | 1.23e-05 | 1.221e-05 | 1.229e-05 |
| fall1 | 4.043e-07 | 3.2e-07 | 3.247e-07 | 1.371e-07 |
| fall2 | 6.639e-07 | 5.292e-07 | 5.312e-07 | 3.997e-07 |
| period_ns | 259.5 | 209.1 | 206.6 | 262.6 |
| level | 0.5006 | 0.5006 | 0.5007 | 0.5006 |
| vempty_mv | 1.947 | 2.651 | 1.088 | 1.75 |
| vpeak_mv | 507.2 | 508.7 | 508.9 | 507.1 |
| idd_timer_ua | 95.69 | 120.6 | 95.92 | 105.4 |
| swapa3 | 3.521e-07 | 2.426e-07 | 2.882e-07 | 1.151e-07 |
| swapnext | 4.424e-07 | 3.154e-07 | 3.602e-07 | 2.057e-07 |
| swapafter | 5.326e-07 | 3.883e-07 | 4.32e-07 | 2.967e-07 |
| swapalast | 1.299e-05 | 1.306e-05 | 1.294e-05 | 1.306e-05 |
| swapprevious | 1.29e-05 | 1.299e-05 | 1.287e-05 | 1.297e-05 |
| periods_0p35 | 70 | 89 | 89 | 69 |
| runts_0p35 | 0 | 0 | 0 | 0 |
| missed_0p35 | 0 | 0 | 0 | 0 |
| cross45 | 1.297e-05 | 1.305e-05 | 1.293e-05 | 1.305e-05 |
| cross49 | 1.298e-05 | 1.306e-05 | 1.294e-05 | 1.306e-05 |
| delay_0p35_ns | 3.187 | -0.4747 | 3.052 | 2.218 |
| periods_0p5 | 70 | 89 | 89 | 69 |
| runts_0p5 | 0 | 0 | 0 | 0 |
| missed_0p5 | 0 | 0 | 0 | 0 |
| delay_0p5_ns | 3.1 | 0.4881 | 2.887 | 2.434 |
| periods_5 | 69 | 87 | 88 | 69 |
| runts_5 | 0 | 0 | 0 | 0 |
| missed_5 | 0 | 0 | 0 | 0 |
| delay_5_ns | 1.822 | 1.952 | 1.854 | 1.979 |
| periods_6p5 | 69 | 87 | 87 | 70 |
| runts_6p5 | 0 | 0 | 0 | 0 |
| missed_6p5 | 0 | 0 | 0 | 0 |
| delay_6p5_ns | 1.735 | 1.901 | 1.776 | 1.879 |
| cross | 9.186e-08 | 9.163e-08 | 9.215e-08 | 9.172e-08 |

| whole | slow_cold_high_supply | fast_hot_low_supply | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| freq_mhz_r0 | 1.367 | 1.693 | 1.712 | 1.35 |
| error_pct_r0 | -13.56 | 7.086 | 8.276 | -14.6 |
| freq_mhz_r1 | 1.364 | 1.693 | 1.709 | 1.348 |
| error_pct_r1 | -13.75 | 7.054 | 8.096 | -14.72 |
| freq_mhz_r2 | 1.364 | 1.693 | 1.711 | 1.349 |
| error_pct_r2 | -13.74 | 7.08 | 8.233 | -14.67 |
| freq_mhz_r3 | 1.366 | 1.696 | 1.713 | 1.35 |
| error_pct_r3 | -13.63 | 7.244 | 8.336 | -14.63 |

## Command

    make crossings
