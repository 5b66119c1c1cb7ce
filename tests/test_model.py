import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dialrange  # noqa: E402
import model as bench  # noqa: E402
from dialrange import (Calibration, Converter, Delay, ModelError, Range, Timer, allan_variance, least,  # noqa: E402
                       period_jitter_s, resolution_pct)
from measure import MeasureError, worst  # noqa: E402

RATIOS = (0.1, 0.5, 2.5, 12.5)
LEVELS = (0.05, 0.1, 0.2, 0.4)
VREF = 1.2


def flat(delay):
    return Delay(slopes=[1e4, 1e8], delays=[delay, delay])


def ideal_timer(capacitance=1e-12, threshold=0.5, delay=0.0):
    return Timer(reset=(capacitance, capacitance), charging=(capacitance, capacitance),
                 threshold=(threshold, threshold), delay=(flat(delay), flat(delay)))


def ideal_converter(timer=None, scale=1.0):
    """Every range at its nominal ratio and film voltage, so that f = 5 MHz R0 / R at code 16."""
    ranges = []
    for range_, (ratio, level) in enumerate(zip(RATIOS, LEVELS)):
        ohms = [multiple * dialrange.DECADE_START[range_] for multiple in bench.RANGE_POINTS]
        ranges.append(Range(ohms=ohms, ratio=[scale * ratio] * len(ohms), residue=[0.0] * len(ohms),
                            tap=level / VREF, leakage=0.0))
    trim = [1 + (code - 16) * 0.015 for code in range(32)]
    calibration = Calibration(ratio=[2.5 * each for each in trim], residue=[0.0] * 32, leakage=[0.0] * 32,
                              tap=0.2 / VREF)
    return Converter(vref=VREF, timer=timer or ideal_timer(), calibration=calibration, ranges=ranges, code=16)


def test_nominal_terms_give_five_mhz_at_the_decade_start():
    converter = ideal_converter()
    for range_ in range(4):
        assert converter.frequency(range_, dialrange.DECADE_START[range_], 16) == pytest.approx(5e6, rel=1e-9)


def test_doubled_capacitor_halves_the_frequency():
    single = ideal_converter(ideal_timer(1e-12)).frequency(2, 316e3, 16)
    double = ideal_converter(ideal_timer(2e-12)).frequency(2, 316e3, 16)
    assert double == pytest.approx(single / 2, rel=1e-12)


def test_doubled_mirror_ratio_doubles_the_frequency_without_delay():
    single = ideal_converter().frequency(1, 31.6e3, 16)
    double = ideal_converter(scale=2.0).frequency(1, 31.6e3, 16)
    assert double == pytest.approx(2 * single, rel=1e-12)


def test_delay_of_a_quarter_period_leaves_two_thirds():
    # each half is C V_th / I + t_d, so t_d = 1 / (4 f0) gives f = f0 / 1.5
    fast = ideal_converter().frequency(2, 100e3, 16)
    slow = ideal_converter(ideal_timer(delay=1 / (4 * fast))).frequency(2, 100e3, 16)
    assert slow == pytest.approx(fast / 1.5, rel=1e-9)


def test_steering_node_keeps_its_share_of_the_delay():
    # 1 pF of 1.4 pF is reset, so 1.4 ns of delay lengthens the half by 1 ns
    timer = Timer(reset=(1e-12, 1e-12), charging=(1.4e-12, 1.4e-12), threshold=(0.5, 0.5),
                  delay=(flat(1.4e-9), flat(2.8e-9)))
    halves = timer.half_periods(1e-6)
    assert halves == pytest.approx([500e-9 + 1e-9, 500e-9 + 2e-9], rel=1e-12)
    assert timer.frequency(1e-6) == pytest.approx(1 / 1003e-9, rel=1e-12)


def test_each_comparator_keeps_its_own_threshold_and_delay():
    timer = Timer(reset=(1e-12, 1.2e-12), charging=(1e-12, 1.2e-12), threshold=(0.5, 0.45),
                  delay=(flat(1e-9), flat(3e-9)))
    assert timer.half_periods(1e-6) == pytest.approx([501e-9, 543e-9], rel=1e-12)
    swapped = Timer(reset=(1.2e-12, 1e-12), charging=(1.2e-12, 1e-12), threshold=(0.45, 0.5),
                    delay=(flat(3e-9), flat(1e-9)))
    assert swapped.frequency(1e-6) == pytest.approx(timer.frequency(1e-6), rel=1e-12)


def test_no_current_or_no_period_fails():
    with pytest.raises(ModelError):
        ideal_timer().frequency(0.0)
    with pytest.raises(ModelError):
        ideal_timer(delay=-1e-6).frequency(1e-6)


def test_trim_scales_the_ranges_by_the_calibration_point():
    converter = ideal_converter()
    assert converter.frequency(3, 3.16e6, 26) / converter.frequency(3, 3.16e6, 16) == pytest.approx(1.15, rel=1e-12)


def test_leakage_subtracts_from_the_capacitor_current():
    converter = ideal_converter()
    clean = converter.frequency(2, 1e6, 16)
    converter.ranges[2].leakage = 0.05e-6
    assert converter.frequency(2, 1e6, 16) == pytest.approx(clean * 0.9, rel=1e-9)


def test_ideal_neighbours_share_41p7_percent():
    found = ideal_converter().overlaps(16)
    assert [value for value, _ in found] == pytest.approx([100 * (1.25 - 1 / 1.2)] * 3, abs=1e-6)
    assert found[0][0] == pytest.approx(41.667, abs=1e-3)
    assert not any(bound for _, bound in found)


def test_gain_offset_between_neighbours_narrows_the_overlap():
    converter = ideal_converter()
    converter.ranges[1].ratio = [each * 1.05 for each in converter.ranges[1].ratio]
    overlaps = [value for value, _ in converter.overlaps(16)]
    # range 1 reads 5% high, so its band moves up in resistance, away from range 0 and into range 2
    assert overlaps[0] == pytest.approx(100 * (1.25 - 1.05 / 1.2), abs=1e-6)
    assert overlaps[1] == pytest.approx(100 * (1.25 * 1.05 - 1 / 1.2), abs=1e-6)


def test_range_reading_half_leaves_a_gap_and_a_bound():
    # range 1 at half its gain, as with its tap select on the range 0 tap
    converter = ideal_converter()
    converter.ranges[1].ratio = [each / 2 for each in converter.ranges[1].ratio]
    (low, bounded), (high, exact), _ = converter.overlaps(16)
    assert bounded and not exact
    assert high == pytest.approx(100 * (1.25 / 2 - 1 / 1.2), abs=1e-6)
    # the top of range 1 lies below its lowest film, so the overlap with range 0 is at least the bound
    assert low <= 100 * (1.25 - 0.5 / 1.2) + 1e-9


def test_range_far_beyond_its_films_fails():
    converter = ideal_converter()
    converter.ranges[1].ratio = [each * 40 for each in converter.ranges[1].ratio]
    with pytest.raises(ModelError):
        converter.overlaps(16)


def test_least_overlap_is_picked_in_both_orders():
    assert least([42.0, 12.5, 30.0]) == 12.5
    assert least([30.0, 12.5, 42.0]) == 12.5
    assert least([-3.0, 5.0]) == -3.0
    with pytest.raises(ModelError):
        least([])


def test_worst_error_keeps_its_sign_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == -0.7
    assert worst([0.5, -0.7, 0.2]) == -0.7
    assert worst([-0.2, 0.9]) == 0.9


def test_search_finds_the_code_nearest_the_calibration_frequency():
    converter = ideal_converter()
    # 8% slow at code 16: code 21 counts 353 ticks and code 22 counts 348, so 21 is nearer 352
    converter.calibration.ratio = [each / 1.08 for each in converter.calibration.ratio]
    code, steps, err = converter.search()
    assert (code, err) == (21, False)
    assert [trial for trial, _ in steps] == [16, 24, 20, 22, 21]


def test_untrimmed_error_of_a_slow_part_is_negative():
    converter = ideal_converter()
    converter.calibration.ratio = [each * 0.9 for each in converter.calibration.ratio]
    assert converter.untrimmed_error_pct() == pytest.approx(100 * (0.9 * 5e6 / 1.1 / 4.545e6 - 1), rel=1e-9)


def test_delay_is_linear_in_the_inverse_slope():
    # a threshold 2 mV low shows as -2 mV / slope, which the table must carry between its points
    table = Delay(slopes=[0.4e6, 6e6], delays=[-2e-3 / 0.4e6 + 1e-9, -2e-3 / 6e6 + 1e-9])
    assert table.at(1.5e6) == pytest.approx(-2e-3 / 1.5e6 + 1e-9, rel=1e-12)
    assert table.at(0.1e6) == pytest.approx(-2e-3 / 0.1e6 + 1e-9, rel=1e-9)
    with pytest.raises(ModelError):
        table.at(0.0)


def test_interpolation_reaches_one_interval_and_no_further():
    assert dialrange.interpolate(3.0, [1.0, 2.0], [10.0, 20.0]) == pytest.approx(30.0)
    with pytest.raises(ModelError):
        dialrange.interpolate(3.5, [1.0, 2.0], [10.0, 20.0])
    with pytest.raises(ModelError):
        dialrange.interpolate(1.5, [2.0, 1.0], [10.0, 20.0])
    with pytest.raises(ModelError):
        dialrange.interpolate(1.5, [1.0, 2.0], [10.0, math.nan])


def test_allan_variance_of_white_and_flicker_noise():
    frequencies = [10 ** (step / 10) for step in range(0, 100)]
    white = allan_variance(frequencies, [1e-12] * len(frequencies), gate=1e-3)
    assert white == pytest.approx(1e-12 / (2 * 1e-3), rel=0.01)
    flicker = allan_variance(frequencies, [1e-12 / each for each in frequencies], gate=1e-3)
    assert flicker == pytest.approx(2 * math.log(2) * 1e-12, rel=0.01)


def test_resolution_without_noise_is_one_clock_tick_in_the_gate():
    quiet = ([1.0, 1e9], [1e-30, 1e-30])
    assert resolution_pct(1e6, 1e-6, 1e6, 0.5, quiet, quiet) == pytest.approx(100 / (50e6 * 1e-3), rel=1e-6)


def test_white_current_noise_sets_the_resolution():
    # 1 pA/sqrt(Hz) on 1 uA is 1e-12 /Hz of fractional frequency, 5e-10 over a 1 ms gate
    frequencies = [10 ** (step / 10) for step in range(0, 90)]
    noisy = (frequencies, [1e-12] * len(frequencies))
    quiet = ([1.0, 1e9], [1e-30, 1e-30])
    expected = 100 * math.sqrt((1 / 50e3) ** 2 + 1e-12 / 2e-3)
    assert resolution_pct(1e6, 1e-6, 1e6, 0.5, noisy, quiet) == pytest.approx(expected, rel=0.01)


def test_printed_values_are_read_once_each():
    text = "Note: something\nc_reset_a = 1.054300e-12\nbalance_a_low = 3.2963581000e-03\n"
    assert bench.printed(text, ["c_reset_a", "balance_a_low"]) == {"c_reset_a": 1.0543e-12,
                                                                    "balance_a_low": 3.2963581e-3}


@pytest.mark.parametrize("text", ["c_reset_a = 1.05e-12\n",
                                  "c_reset_a = 1.05e-12\nbalance_a_low = 3.2.1\n",
                                  "c_reset_a = 1.05e-12\nbalance_a_low = 1e-3\nbalance_a_low = 2e-3\n",
                                  "c_reset_a = nan\nbalance_a_low = 1e-3\n"])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(MeasureError):
        bench.printed(text, ["c_reset_a", "balance_a_low"])


def write_codes(folder, rows):
    lines = []
    for code in range(rows):
        values = [4.5e-6, 0.196, 0.1997, 0.4992, 1.198, 3e-14]
        lines.append(" ".join(f"{code} {value}" for value in values))
    (folder / "calibration_codes.dat").write_text("\n".join(lines) + "\n")


def test_code_sweep_short_of_a_code_fails(tmp_path):
    write_codes(tmp_path, 31)
    with pytest.raises(MeasureError):
        bench.calibration_terms(tmp_path, "")


def test_code_sweep_without_its_capacitances_fails(tmp_path):
    write_codes(tmp_path, 32)
    with pytest.raises(MeasureError):
        bench.calibration_terms(tmp_path, "c_reset_a = 1.05e-12\n")


def test_garbled_code_sweep_fails(tmp_path):
    write_codes(tmp_path, 32)
    text = (tmp_path / "calibration_codes.dat").read_text().replace("0.196", "0.19x", 1)
    (tmp_path / "calibration_codes.dat").write_text(text)
    with pytest.raises(MeasureError):
        bench.calibration_terms(tmp_path, "")


def write_ramps(path, ramps, step=0.05e-9, stop=None):
    """capa, capb, cha and chb of a timer run: each ramp is (capacitor, start, slope, hand-over),
    charging from 0.15 V from its start, its phase high from start to hand-over."""
    stop = stop or max(end for _, _, _, end in ramps) + 5e-9
    rows = []
    for index in range(round(stop / step) + 1):
        time = index * step
        levels = {"a": 0.0, "b": 0.0}
        phases = {"a": 0.0, "b": 0.0}
        for side, start, slope, end in ramps:
            if start <= time <= end + 2e-9:
                levels[side] = 0.15 + slope * (min(time, end) - start)
            if start <= time < end:
                phases[side] = 1.8
        rows.append(" ".join(f"{time:.6e} {value:.6f}" for value in
                             (levels["a"], levels["b"], phases["a"], phases["b"])))
    path.write_text("\n".join(rows) + "\n")


def first_ramps(delay_a, delay_b, slope=4.5e6):
    """capb's end of a ramp, then capa and capb each from 0.15 V to 0.5 V and on for their delay."""
    ramp = 0.35 / slope
    a_end = 12e-9 + ramp + delay_a
    b_end = a_end + 2e-9 + ramp + delay_b
    return [("b", -50e-9, slope, 10e-9), ("a", 12e-9, slope, a_end), ("b", a_end + 2e-9, slope, b_end)]


def test_ramp_delay_runs_from_the_balance_crossing_to_the_hand_over(tmp_path):
    path = tmp_path / "timer_0.dat"
    write_ramps(path, first_ramps(1.5e-9, 2.5e-9))
    (slope_a, delay_a), (slope_b, delay_b) = bench.ramp_delays(path, 1.8, (0.5, 0.5))
    assert slope_a == pytest.approx(4.5e6, rel=1e-3)
    assert delay_a == pytest.approx(1.5e-9, abs=0.02e-9)
    assert delay_b == pytest.approx(2.5e-9, abs=0.02e-9)
    write_ramps(path, first_ramps(2.5e-9, 1.5e-9))
    (_, delay_a), (_, delay_b) = bench.ramp_delays(path, 1.8, (0.5, 0.5))
    assert (delay_a, delay_b) == pytest.approx((2.5e-9, 1.5e-9), abs=0.02e-9)


def test_ramp_delay_counts_from_each_comparators_own_trip(tmp_path):
    # a trip 9 mV under 0.5 V at 4.5 mV/ns starts the delay 2 ns earlier
    path = tmp_path / "timer_0.dat"
    write_ramps(path, first_ramps(1.5e-9, 1.5e-9))
    (_, delay_a), (_, delay_b) = bench.ramp_delays(path, 1.8, (0.491, 0.5))
    assert (delay_a, delay_b) == pytest.approx((3.5e-9, 1.5e-9), abs=0.02e-9)


def test_ramp_delays_without_the_second_hand_over_fail(tmp_path):
    path = tmp_path / "timer_0.dat"
    write_ramps(path, first_ramps(1.5e-9, 1.5e-9)[:2], stop=200e-9)
    with pytest.raises(MeasureError):
        bench.ramp_delays(path, 1.8, (0.5, 0.5))


def test_ramp_delays_with_the_capacitors_swapped_fail(tmp_path):
    path = tmp_path / "timer_0.dat"
    write_ramps(path, [("a", -50e-9, 4.5e6, 10e-9), ("b", 12e-9, 4.5e6, 92e-9)], stop=200e-9)
    with pytest.raises(MeasureError):
        bench.ramp_delays(path, 1.8, (0.5, 0.5))


def test_ramp_handed_over_before_its_read_levels_fails(tmp_path):
    # a comparator that trips 100 mV early leaves no ramp to extrapolate
    path = tmp_path / "timer_0.dat"
    write_ramps(path, first_ramps(-0.1 / 4.5e6, 1.5e-9))
    with pytest.raises(MeasureError):
        bench.ramp_delays(path, 1.8, (0.5, 0.5))


def test_missing_ramp_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.ramp_delays(tmp_path / "timer_0.dat", 1.8, (0.5, 0.5))


def test_budget_is_2_ns_at_4p5_and_5_ns_at_0p5_mv_per_ns():
    assert bench.delay_budget(4.5e6) == pytest.approx(2e-9, rel=1e-12)
    assert bench.delay_budget(0.5e6) == pytest.approx(5e-9, rel=1e-12)


@pytest.mark.parametrize("delays", [[1e-9, -0.01e-9], [-0.01e-9, 1e-9]])
def test_negative_delay_fails(delays):
    tables = (Delay(slopes=[4.5e6], delays=[delays[0]]), Delay(slopes=[4.5e6], delays=[delays[1]]))
    found = bench.negative(tables)
    assert len(found) == 1
    assert ("capa" in found[0]) == (delays[0] < 0)


def test_delays_at_zero_and_over_budget_are_not_negative():
    assert bench.negative((Delay(slopes=[4.5e6, 0.5e6], delays=[0.0, 20e-9]),
                           Delay(slopes=[4.5e6, 0.5e6], delays=[3.9e-9, 0.1e-9]))) == []


@pytest.mark.parametrize("order", [0, 1])
def test_budget_ratio_is_the_worst_of_both_comparators(order):
    # 4 ns at 4.5 mV/ns is twice its budget, 2.5 ns at 0.5 mV/ns half of it
    tables = [Delay(slopes=[4.5e6, 0.5e6], delays=[1e-9, 2.5e-9]), Delay(slopes=[4.5e6, 0.5e6], delays=[4e-9, 1e-9])]
    if order:
        tables.reverse()
    assert bench.budget_ratio(tables) == pytest.approx(2.0, rel=1e-9)


def test_budget_ratio_without_delays_fails():
    with pytest.raises(MeasureError):
        bench.budget_ratio((Delay(slopes=[], delays=[]), Delay(slopes=[], delays=[])))


@pytest.mark.parametrize("text", ["trip_a = 0.5\n", "trip_a = 0.5\ntrip_b = -1\n", "trip_a = 0.5\ntrip_b = 0.5x\n"])
def test_timer_delays_without_both_trips_fail(tmp_path, text):
    write_ramps(tmp_path / "timer_0.dat", first_ramps(1.5e-9, 1.5e-9))
    with pytest.raises(MeasureError):
        bench.timer_delays(tmp_path, text, 1.8, count=1)


def test_timer_delays_from_the_printed_trips(tmp_path):
    write_ramps(tmp_path / "timer_0.dat", first_ramps(1.5e-9, 2.5e-9))
    table_a, table_b = bench.timer_delays(tmp_path, "trip_b = 0.5\ntrip_a = 0.491\n", 1.8, count=1)
    assert table_a.delays[0] == pytest.approx(3.5e-9, abs=0.02e-9)
    assert table_b.delays[0] == pytest.approx(2.5e-9, abs=0.02e-9)


def test_trim_points_of_an_ideal_part_lie_on_its_line():
    rows = bench.trim_points(ideal_converter(), 16)
    names = [name for name, _, _ in rows]
    assert len(names) == 20 and len(set(names)) == 20
    assert "lin_r0_lo" in names and "band_r3_bottom" in names and "lin_r2_mid" in names
    for name, hertz, error in rows:
        assert error == pytest.approx(0.0, abs=1e-9)
    frequencies = dict((name, hertz) for name, hertz, _ in rows)
    assert frequencies["lin_r3_lo"] == pytest.approx(5e6, rel=1e-9)
    assert frequencies["band_r1_bottom"] == pytest.approx(0.4e6, rel=1e-9)


def test_trim_points_show_a_range_read_high():
    converter = ideal_converter()
    converter.ranges[1].ratio = [each * 1.02 for each in converter.ranges[1].ratio]
    errors = dict((name, error) for name, _, error in bench.trim_points(converter, 16))
    assert errors["lin_r1_mid"] == pytest.approx(2.0, rel=1e-9)
    assert errors["lin_r0_mid"] == pytest.approx(0.0, abs=1e-9)


def test_template_with_a_missing_value_fails():
    with pytest.raises(MeasureError):
        bench.fill("ranges.sp", code=16, points="", noise="")


def test_balance_is_found_between_the_bracketing_points():
    points = [(0.46, 0.04), (0.515, -0.002), (0.54, -0.04)]
    assert bench.balance(points) == pytest.approx(0.46 + 0.055 * 0.04 / 0.042, rel=1e-12)
    assert bench.balance(list(reversed(points))) == pytest.approx(0.46 + 0.055 * 0.04 / 0.042, rel=1e-12)
    with pytest.raises(MeasureError):
        bench.balance([(0.46, 0.04), (0.5, 0.01), (0.54, 0.002)])


def range_text(skip=None):
    lines = []
    for range_ in range(4):
        for index, multiple in enumerate(bench.RANGE_POINTS):
            ohms = multiple * dialrange.DECADE_START[range_]
            values = {"current": RATIOS[range_] * LEVELS[range_] / ohms, "film": LEVELS[range_],
                      "tap": LEVELS[range_], "reference": VREF, "leakage": 0.0}
            for term, value in values.items():
                name = f"{bench.point_name(range_, index)}_{term}"
                if name != skip:
                    lines.append(f"{name} = {value:.10e}")
    return "\n".join(lines) + "\n"


def test_range_points_give_the_nominal_ratios():
    ranges, currents = bench.range_terms(range_text())
    assert [each.ratio[0] for each in ranges] == pytest.approx(list(RATIOS), rel=1e-9)
    assert [each.tap for each in ranges] == pytest.approx([level / VREF for level in LEVELS], rel=1e-9)
    assert currents[2][bench.RANGE_POINTS.index(bench.LEAKAGE_POINT)] == pytest.approx(0.5e-6, rel=1e-9)
    assert currents[2][0] == pytest.approx(0.5e-6 * 10 / 0.75, rel=1e-9)


def test_range_point_without_a_value_fails():
    with pytest.raises(MeasureError):
        bench.range_terms(range_text(skip="r3p7_film"))


def test_comparator_noise_counts_within_its_band_only():
    quiet = ([1.0, 1e10], [1e-30, 1e-30])
    beyond = ([1e9, 1e10], [1e-6, 1e-6])
    within = ([1e6, 1e8], [1e-6, 1e-6])
    count = 100 / (50e6 * 1e-3)
    assert resolution_pct(1e6, 1e-6, 1e6, 0.5, quiet, beyond) == pytest.approx(count, rel=1e-6)
    # 1 uV/sqrt(Hz) over 99 MHz is 9.95 mV, 9.95 ns at 1 mV/ns, on 2000 crossings of 1 ms
    crossing = math.sqrt(1e-12 * (1e8 - 1e6)) / 1e6
    expected = 100 * math.sqrt((count / 100) ** 2 + 2 * 1e6 * 1e-3 * crossing ** 2 / 1e-6)
    assert resolution_pct(1e6, 1e-6, 1e6, 0.5, quiet, within) == pytest.approx(expected, rel=1e-3)


def test_white_current_noise_sets_the_period_jitter():
    # 1 pA/sqrt(Hz) on 1 uA is 1e-12 /Hz of fractional frequency: sqrt(1e-12 * T / 2) = 707 ps at 1 MHz
    frequencies = [10 ** (step / 10) for step in range(0, 90)]
    noisy = (frequencies, [1e-12] * len(frequencies))
    quiet = ([1.0, 1e9], [1e-30, 1e-30])
    assert period_jitter_s(1e6, 1e-6, 1e6, 0.5, noisy, quiet) == pytest.approx(math.sqrt(0.5e-18), rel=0.02)
    # twice the frequency, half the period: white noise gives 1/sqrt(2) of the jitter
    assert period_jitter_s(2e6, 1e-6, 1e6, 0.5, noisy, quiet) == pytest.approx(math.sqrt(0.25e-18), rel=0.02)
    # twice the current with the same noise halves the fractional noise
    assert period_jitter_s(1e6, 2e-6, 1e6, 0.5, noisy, quiet) == pytest.approx(math.sqrt(0.5e-18) / 2, rel=0.02)


def test_each_period_holds_two_crossings():
    quiet = ([1.0, 1e10], [1e-30, 1e-30])
    within = ([1e6, 1e8], [1e-6, 1e-6])
    # 1 uV/sqrt(Hz) over 99 MHz is 9.95 mV, 9.95 ns at 1 mV/ns, twice in a period
    crossing = math.sqrt(1e-12 * (1e8 - 1e6)) / 1e6
    assert period_jitter_s(1e6, 1e-6, 1e6, 0.5, quiet, within) == pytest.approx(math.sqrt(2) * crossing, rel=1e-3)
    # twice the slope halves the crossing's share
    assert period_jitter_s(1e6, 1e-6, 2e6, 0.5, quiet, within) == pytest.approx(crossing / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("spectrum", [([1.0, 1e9], [1e-12, math.nan]), ([1e9, 1.0], [1e-12, 1e-12]),
                                      ([1.0], [1e-12])])
def test_garbled_noise_gives_no_period_jitter(spectrum):
    quiet = ([1.0, 1e9], [1e-30, 1e-30])
    with pytest.raises(ModelError):
        period_jitter_s(1e6, 1e-6, 1e6, 0.5, spectrum, quiet)


class FlatConverter:
    """A converter at 1 MHz on every range and film, with a 1 V/us ramp."""
    code = 16

    class timer:
        @staticmethod
        def slope(current):
            return 1e6

    @staticmethod
    def frequency(range_, ohms, code):
        return 1e6


def noise_files(folder, current_density, skip=None):
    frequencies = [10 ** (step / 10) for step in range(0, 90)]
    # the comparator's output noise at twice its input's: quiet either way
    folder.joinpath("comparator_noise.dat").write_text(
        "".join(f"{f:.6e} 2e-30 {f:.6e} 1e-30\n" for f in frequencies))
    for range_ in range(4):
        for multiple in bench.JITTER_POINTS:
            name = bench.point_name(range_, bench.RANGE_POINTS.index(multiple))
            if name != skip:
                folder.joinpath(f"noise_{name}.dat").write_text(
                    "".join(f"{f:.6e} {current_density:.6e}\n" for f in frequencies))


def test_jitter_rows_at_every_range_and_film(tmp_path):
    noise_files(tmp_path, 1e-12)
    currents = [[1e-6] * len(bench.RANGE_POINTS) for _ in range(4)]
    currents[3] = [2e-6] * len(bench.RANGE_POINTS)
    rows = bench.jitter_rows(tmp_path, FlatConverter, currents, 0.5)
    assert len(rows) == 4 * len(bench.JITTER_POINTS)
    assert [row[0] for row in rows[:len(bench.JITTER_POINTS)]] == [0] * len(bench.JITTER_POINTS)
    assert rows[0][2] == pytest.approx(1e3) and rows[-1][2] == pytest.approx(1e7)
    # 1 pA/sqrt(Hz) on 1 uA at 1 MHz is 707 ps; on 2 uA half that
    assert rows[0][4] == pytest.approx(math.sqrt(0.5e-18), rel=0.02)
    assert rows[-1][4] == pytest.approx(math.sqrt(0.5e-18) / 2, rel=0.02)


def test_jitter_rows_without_a_noise_file_fail(tmp_path):
    noise_files(tmp_path, 1e-12, skip="r2p3")
    currents = [[1e-6] * len(bench.RANGE_POINTS) for _ in range(4)]
    with pytest.raises(MeasureError, match="noise_r2p3.dat is missing"):
        bench.jitter_rows(tmp_path, FlatConverter, currents, 0.5)


def test_trip_sweeps_narrow_without_losing_the_trip():
    for (_, coarse_step), (window, step) in zip(bench.TRIP_SWEEPS, bench.TRIP_SWEEPS[1:]):
        assert window >= coarse_step > step
    text = bench.trip_sweeps()
    assert text.count("dc vcapa ") == text.count("dc vcapb ") == len(bench.TRIP_SWEEPS)
    assert text.index("print trip_a") < text.index("alter vcapa dc = 0.7") < text.index("print trip_b")
    assert "v(xdut.xtimer.q)=$middle" in text and "v(xdut.xtimer.qb)=$middle" in text
