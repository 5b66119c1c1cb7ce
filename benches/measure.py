"""Waveform measurements for the converter's benches."""
import itertools
import math
import re
from pathlib import Path

CLOCK_HZ = 50e6
COUNTED_CYCLES = 32
SKIPPED_CYCLES = 2
COMPARE_TICKS = 352
TIMEOUT_TICKS = 1023
CAL_HZ = 4.545e6


class MeasureError(RuntimeError):
    pass


def read_columns(path, count):
    """Rows of an ngspice wrdata file with `count` signals, as (time, value) column pairs."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    columns = [[] for _ in range(2 * count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(words)} fields where {2 * count} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 3:
        raise MeasureError(f"{path} holds {len(columns[0])} rows")
    return columns


def rising_edges(times, values, level):
    """Times at which the signal crosses level going up, interpolated between samples."""
    if len(times) != len(values):
        raise MeasureError("time and value columns differ in length")
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def periods(edges):
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def settled_period(edges, skip=1, least=3, tolerance=None, last=None):
    """Mean period after `skip` periods, from at least `least` periods (the last `last` of them if given).

    With a tolerance, the means of the earlier and the later half of those periods
    must agree within it (as a fraction), so a reading taken while a slow node still
    moves is refused. Halves rather than single periods keep the simulator's timestep
    noise out of the test.
    """
    spans = periods(edges)[skip:]
    if last is not None:
        spans = spans[-last:]
    if len(spans) < least:
        raise MeasureError(f"{len(spans)} periods after skipping {skip}, {least} needed")
    mean = sum(spans) / len(spans)
    if tolerance is not None:
        half = len(spans) // 2
        earlier, later = spans[:half], spans[-half:]
        drift = abs(sum(later) / half - sum(earlier) / half) / mean
        if drift > tolerance:
            raise MeasureError(f"the period drifts by {100 * drift:.3f}% between the halves of the reading, "
                               f"more than {100 * tolerance:.3f}%")
    return mean


def transient_cost(text):
    """(time steps, CPU seconds) summed over the transients of an ngspice log, from the lines that
    `rusage tranpoints trantime` prints after each of them."""
    steps = re.findall(r"(?m)^Transient timepoints = (.*)$", text)
    seconds = re.findall(r"(?m)^Transient analysis time = (.*)$", text)
    if not steps or len(steps) != len(seconds):
        raise MeasureError(f"{len(steps)} step counts and {len(seconds)} CPU times in the log")
    try:
        steps, seconds = [int(value) for value in steps], [float(value) for value in seconds]
    except ValueError:
        raise MeasureError("a step count or CPU time in the log is not a number") from None
    if not all(math.isfinite(value) and value >= 0 for value in seconds) or min(steps) < 1:
        raise MeasureError("a step count or CPU time in the log is out of range")
    return sum(steps), sum(seconds)


def error_pct(measured, target):
    if target == 0:
        raise MeasureError("a zero target")
    return 100.0 * (measured - target) / target


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=abs)


def count_ticks(period, clock_hz=CLOCK_HZ, cycles=COUNTED_CYCLES):
    """Clock ticks counted over `cycles` oscillator cycles, the window opening on a tick."""
    if period <= 0:
        raise MeasureError("a period must be positive")
    return math.floor(cycles * period * clock_hz + 1e-9)


def keeps(ticks):
    """A count at or above the compare point (the oscillator at or below 4.545 MHz) keeps the trial bit."""
    return ticks >= COMPARE_TICKS


def keeps_bit(period):
    """The search keeps a trial bit when the oscillator is at or below the compare point."""
    return keeps(count_ticks(period))


def timed_out(period, clock_hz=CLOCK_HZ):
    """A step times out when its skipped and counted cycles outlast the timeout from the trial bit."""
    return period is None or (SKIPPED_CYCLES + COUNTED_CYCLES) * period * clock_hz > TIMEOUT_TICKS


def search(period_at, bits=5, late=()):
    """Successive approximation of the trim code, MSB first, as the calibration logic does it.

    period_at(code) returns the oscillator period at that code, or None when it did not
    oscillate. A step that times out counts as slow and sets err. After the last bit the
    kept code c and c + 1 (the last rejected trial) have both been counted, and the count
    nearer the compare point wins, the lower code on a tie. A search that ends at code 0
    counts code 0 once more. A target more than half an end step beyond code 0 or code 31
    also sets err. Returns (code, steps, err) with one (code, ticks) per step, ticks None
    for a timeout.

    late holds 0 or 1 for each count in turn (missing ones 0): a 1 reads that count one tick
    higher, as a window that opens between ticks can.
    """
    top = (1 << bits) - 1
    code, steps, counts, err = 0, [], {}, False

    def count(trial):
        nonlocal err
        period = period_at(trial)
        ticks = None if timed_out(period) else count_ticks(period) + (late[len(steps)] if len(steps) < len(late) else 0)
        err = err or ticks is None
        steps.append((trial, ticks))
        counts[trial] = ticks
        return ticks

    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        ticks = count(trial)
        if ticks is None or keeps(ticks):
            code = trial
    if code == 0:
        count(0)

    if code < top and counts[code] is not None and counts[code + 1] is not None:
        if abs(counts[code + 1] - COMPARE_TICKS) < abs(counts[code] - COMPARE_TICKS):
            code += 1
    if code in (0, top) and counts[code] is not None:
        neighbour = counts.get(1 if code == 0 else top - 1)
        if neighbour is not None and abs(counts[code] - COMPARE_TICKS) > abs(neighbour - counts[code]) / 2:
            beyond = counts[code] < COMPARE_TICKS if code == 0 else counts[code] > COMPARE_TICKS
            err = err or beyond
    return code, steps, err


def reachable_codes(period_at, bits=5):
    """Every code that the search can end on when each of its counts may read one tick more, as it
    does in the logic, whose counting window opens at any phase of the clock."""
    steps = bits + 1
    return {search(period_at, bits, late)[0] for late in itertools.product((0, 1), repeat=steps)}


def settle_time(times, values, tolerance, final=None):
    """Time after which the signal stays within tolerance (a fraction) of its final value."""
    if len(times) != len(values) or not times:
        raise MeasureError("no samples to settle")
    final = values[-1] if final is None else final
    if final == 0:
        raise MeasureError("a zero final value")
    band = abs(tolerance * final)
    for index in range(len(values) - 1, -1, -1):
        if abs(values[index] - final) > band:
            if index == len(values) - 1:
                raise MeasureError("the signal ends outside its band")
            return times[index + 1]
    return times[0]


def period_after(edges, time):
    """The first whole period that starts at or after `time`."""
    later = [edge for edge in edges if edge >= time]
    if len(later) < 2:
        raise MeasureError(f"fewer than two rising edges after {time:.3e} s")
    return later[1] - later[0]


def logic_level(value, vdd):
    """0 or 1 for a voltage within a tenth of the supply of either rail."""
    if abs(value) <= 0.1 * vdd:
        return 0
    if abs(value - vdd) <= 0.1 * vdd:
        return 1
    raise MeasureError(f"{value:.3f} V is no logic level on a {vdd:.2f} V supply")


def word(values, vdd):
    """An unsigned word from voltages given MSB first."""
    code = 0
    for value in values:
        code = 2 * code + logic_level(value, vdd)
    return code


def search_record(times, done, err, bits, vdd):
    """The logic's search read from its pins: (trial codes in turn, final code, err, time of done).

    bits holds one voltage column a trim bit, MSB first. A sample taken while a bit is
    switching is passed over; the code and err are read at the last sample, after done.
    """
    if not times or any(len(column) != len(times) for column in (done, err, *bits)):
        raise MeasureError("the logic's columns differ in length or are empty")
    ended = rising_edges(times, done, vdd / 2)
    if not ended:
        raise MeasureError("done never rose, so the search did not end")
    trials = []
    for index in range(len(times)):
        try:
            code = word([column[index] for column in bits], vdd)
        except MeasureError:
            continue
        if not trials or trials[-1] != code:
            trials.append(code)
    last = len(times) - 1
    if not logic_level(done[last], vdd):
        raise MeasureError("done fell again before the end of the run")
    return trials, word([column[last] for column in bits], vdd), logic_level(err[last], vdd), ended[0]
