import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def square(period, duty, count, step=1e-10, low=0.0, high=1.8, rise=1e-9):
    """Trapezoid wave starting low, first rising edge centred at period/4."""
    times, values = [], []
    total = int(count * period / step)
    for index in range(total):
        time = index * step
        phase = (time - period / 4) % period
        if phase < rise / 2 or phase > period - rise / 2:
            offset = phase if phase < rise / 2 else phase - period
            level = low + (high - low) * (0.5 + offset / rise)
        elif phase < duty * period - rise / 2:
            level = high
        elif phase < duty * period + rise / 2:
            level = high - (high - low) * (0.5 + (phase - duty * period) / rise)
        else:
            level = low
        times.append(time)
        values.append(level)
    return times, values


def test_period_of_known_wave():
    times, values = square(220e-9, 0.3, 6)
    edges = measure.rising_edges(times, values, 0.9)
    assert measure.settled_period(edges, skip=1) == pytest.approx(220e-9, rel=1e-3)


def test_rising_not_falling_edges():
    times, values = square(220e-9, 0.3, 4)
    edges = measure.rising_edges(times, values, 0.9)
    assert edges[0] == pytest.approx(55e-9, abs=0.2e-9)
    assert edges[1] == pytest.approx(275e-9, abs=0.2e-9)


def test_too_few_periods_fail():
    times, values = square(220e-9, 0.5, 2.5)
    edges = measure.rising_edges(times, values, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.settled_period(edges, skip=1, least=3)


def test_drifting_periods_refused():
    edges = [0.0, 100e-9, 201e-9, 303e-9, 406e-9]
    with pytest.raises(measure.MeasureError):
        measure.settled_period(edges, skip=0, tolerance=1e-3)
    noisy = [0.0, 100.1e-9, 199.95e-9, 300.1e-9, 399.95e-9]
    assert measure.settled_period(noisy, skip=0, tolerance=1e-3) == pytest.approx(100e-9, rel=1e-3)
    steady = [0.0, 100e-9, 200.01e-9, 300.02e-9, 400.03e-9]
    assert measure.settled_period(steady, skip=0, tolerance=1e-3) == pytest.approx(100e-9, rel=1e-3)


def test_error_sign():
    assert measure.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert measure.error_pct(0.9, 1.0) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasureError):
        measure.error_pct(1.0, 0.0)


def test_worst_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([-3.0, 2.0, 1.0]) == -3.0
    assert measure.worst([2.5, -1.0]) == 2.5
    assert measure.worst([-1.0, 2.5]) == 2.5
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_count_at_calibration_point():
    assert measure.count_ticks(1 / 4.545e6) == 352
    assert measure.count_ticks(2 / 4.545e6) == 704
    assert measure.keeps_bit(1 / 4.545e6)
    assert measure.keeps_bit(1 / 4.5e6)
    assert not measure.keeps_bit(1 / 4.56e6)
    assert not measure.keeps_bit(1 / 4.6e6)


def linear_part(offset_pct, step_pct=1.2):
    return lambda code: 1 / (4.545e6 * (1 + (offset_pct + step_pct * code) / 100))


def test_search_finds_nearest_code():
    period_at = linear_part(-20.3)
    code, steps, err = measure.search(period_at)
    best = min(range(32), key=lambda trial: abs(1 / period_at(trial) - 4.545e6))
    assert code == best and not err
    assert [trial for trial, _ in steps][0] == 16
    assert len(steps) == 5


def test_final_choice_takes_the_nearer_count():
    # a 3% step between codes 15 and 16, with 15 at -2.06% and 16 at +0.88%
    def period_at(code):
        error = 0.88 + 1.2 * (code - 16) if code >= 16 else -2.06 + 1.2 * (code - 15)
        return 1 / (4.545e6 * (1 + error / 100))

    code, steps, err = measure.search(period_at)
    assert code == 16 and not err
    assert [trial for trial, _ in steps] == [16, 8, 12, 14, 15]


def test_final_choice_keeps_the_lower_code_when_it_is_nearer():
    # the same step turned round: 15 at -0.88%, 16 at +2.06%
    def period_at(code):
        error = 2.06 + 1.2 * (code - 16) if code >= 16 else -0.88 + 1.2 * (code - 15)
        return 1 / (4.545e6 * (1 + error / 100))

    assert measure.search(period_at)[0] == 15


def test_code_zero_counted_again():
    code, steps, err = measure.search(linear_part(0.4))
    assert code == 0 and not err
    assert [trial for trial, _ in steps] == [16, 8, 4, 2, 1, 0]


def test_target_beyond_either_end_sets_err():
    fast = measure.search(linear_part(10))
    assert fast[0] == 0 and fast[2]
    slow = measure.search(linear_part(-60))
    assert slow[0] == 31 and slow[2]
    inside = measure.search(linear_part(-37.4))
    assert inside[0] == 31 and not inside[2]


def test_search_counts_timeout_as_slow():
    code, steps, err = measure.search(lambda code: None)
    assert code == 31 and err
    assert all(ticks is None for _, ticks in steps)
    fast = measure.search(lambda code: 1 / 20e6)
    assert fast[0] == 0 and fast[2]
    slow = measure.search(lambda code: 1 / 1.5e6)
    assert slow[0] == 31 and slow[1][0][1] is None and slow[2]
    assert not measure.timed_out(1 / 1.7e6) and measure.timed_out(1 / 1.6e6)


def test_read_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0 1\n 1e-9 1.5\n 2e-9 1.8\n")
    times, values = measure.read_columns(good, 1)
    assert times[1] == pytest.approx(1e-9) and values[2] == pytest.approx(1.8)


def test_read_columns_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.dat", 1)


@pytest.mark.parametrize("text", [" 0 1\n 1e-9 x\n 2e-9 1\n", " 0 1\n 1e-9\n 2e-9 1\n", " 0 1\n 1e-9 nan\n 2e-9 1\n", ""])
def test_read_columns_garbled(tmp_path, text):
    bad = tmp_path / "bad.dat"
    bad.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(bad, 1)


def test_settle_time_of_known_step():
    times = [index * 1e-6 for index in range(20)]
    values = [0.0] * 5 + [0.5, 0.9, 0.97, 0.99, 1.01] + [1.0] * 10
    assert measure.settle_time(times, values, 0.02) == pytest.approx(8e-6)
    falling = [2.0 - value for value in values]
    assert measure.settle_time(times, falling, 0.02) == pytest.approx(8e-6)
    assert measure.settle_time(times, values, 0.05) == pytest.approx(7e-6)
    assert measure.settle_time(times, values, 0.2) == pytest.approx(6e-6)


def test_settle_time_refuses_unsettled_end():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0.0, 1.0, 2.0], [1.0, 1.0, 2.0], 0.02, final=1.0)


def test_period_after_a_time():
    edges = [0.0, 1.0, 2.1, 3.3, 4.6]
    assert measure.period_after(edges, 2.0) == pytest.approx(1.2)
    assert measure.period_after(edges, 2.1) == pytest.approx(1.2)
    with pytest.raises(measure.MeasureError):
        measure.period_after(edges, 4.0)


def test_last_periods_only():
    edges = [0.0, 130e-9, 245e-9, 345e-9, 445e-9, 545.05e-9, 645e-9]
    with pytest.raises(measure.MeasureError):
        measure.settled_period(edges, skip=0, tolerance=1e-3)
    assert measure.settled_period(edges, skip=0, tolerance=1e-3, last=4) == pytest.approx(100e-9, rel=1e-3)


# logic pins read back from the search run

def pins(codes, done_at, vdd=1.8, err=0):
    """Trim pins MSB first holding each code for ten samples, done rising at sample done_at."""
    times, bits, done = [], [[] for _ in range(5)], []
    for index, code in enumerate(code for code in codes for _ in range(10)):
        times.append(index * 1e-7)
        for bit in range(5):
            bits[bit].append(vdd * ((code >> (4 - bit)) & 1))
        done.append(vdd if index >= done_at else 0.0)
    return times, done, [vdd * err] * len(times), bits


def test_word_reads_msb_first():
    assert measure.word([1.8, 0, 0, 1.8, 1.8], 1.8) == 19
    assert measure.word([0, 1.8, 1.8, 0, 0], 1.8) == 12


def test_logic_level_refuses_a_mid_rail_voltage():
    assert measure.logic_level(0.1, 1.62) == 0
    assert measure.logic_level(1.55, 1.62) == 1
    with pytest.raises(measure.MeasureError):
        measure.logic_level(0.9, 1.8)


def test_search_record_follows_the_trials_and_reads_the_end():
    times, done, err, bits = pins([16, 24, 20, 18, 19, 19], done_at=55)
    trials, code, flagged, ended = measure.search_record(times, done, err, bits, 1.8)
    assert trials == [16, 24, 20, 18, 19]
    assert code == 19 and flagged == 0
    assert ended == pytest.approx(54.5e-7)


def test_search_record_passes_over_a_switching_sample():
    times, done, err, bits = pins([16, 24], done_at=15)
    bits[1][10] = 0.9
    assert measure.search_record(times, done, err, bits, 1.8)[0] == [16, 24]


def test_search_record_reads_err():
    times, done, err, bits = pins([16, 31], done_at=15, err=1)
    assert measure.search_record(times, done, err, bits, 1.8)[1:3] == (31, 1)


def test_search_record_without_done_fails():
    times, done, err, bits = pins([16, 24], done_at=99)
    with pytest.raises(measure.MeasureError, match="done never rose"):
        measure.search_record(times, done, err, bits, 1.8)


def test_search_record_with_a_short_column_fails():
    times, done, err, bits = pins([16, 24], done_at=15)
    with pytest.raises(measure.MeasureError):
        measure.search_record(times, done[:-1], err, bits, 1.8)


def test_search_record_with_a_garbled_final_pin_fails():
    times, done, err, bits = pins([16, 24], done_at=15)
    bits[4][-1] = 0.9
    with pytest.raises(measure.MeasureError):
        measure.search_record(times, done, err, bits, 1.8)


def tie_periods():
    path = Path(__file__).resolve().parent / "cases/periods_tie_ss_cold.txt"
    values = [float(line) * 1e-12 for line in path.read_text().splitlines() if line and not line.startswith("#")]
    assert len(values) == 32
    return lambda code: values[code]


def test_a_count_a_tick_late_turns_a_tie_to_the_upper_code():
    period_at = tie_periods()
    code, steps, err = measure.search(period_at)
    assert code == 26 and not err
    assert steps[-2:] == [(26, 356), (27, 348)]
    # code 26 read a tick higher (357), or 27 (349), leaves 27 nearer 352
    assert measure.search(period_at, late=(0, 0, 0, 1, 0))[0] == 27
    assert measure.search(period_at, late=(0, 0, 0, 0, 1))[0] == 27
    # the earlier trials read late change no bit
    assert measure.search(period_at, late=(1, 1, 1, 0, 0))[0] == 26


def test_reachable_codes_hold_both_ends_of_a_tie_and_only_them():
    assert measure.reachable_codes(tie_periods()) == {26, 27}


def test_reachable_codes_far_from_a_tie_hold_one_code():
    # codes 16 and 17 at -0.2% and +1.0%: counts 352.7 and 348.5, three ticks apart in distance
    assert measure.reachable_codes(linear_part(-19.4)) == {16}


def test_reachable_codes_fail_on_a_garbled_period():
    with pytest.raises(measure.MeasureError):
        measure.reachable_codes(lambda code: -1e-7)
