"""The converter's frequency, errors and noise from terms that block decks measure."""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import CAL_HZ, CLOCK_HZ, search  # noqa: E402

CAL_OHMS = 110e3
CAL_RANGE = 2
UNTRIMMED_CODE = 16
DECADE_START = (1e3, 10e3, 100e3, 1e6)
BAND_HZ = (0.4e6, 6e6)
GATE_S = 1e-3
# A comparator decides within about 1.5 ns of its crossing, so its noise above this averages out.
COMPARATOR_BAND_HZ = 300e6


class ModelError(ValueError):
    pass


def interpolate(x, xs, ys, reach=1.0):
    """Piecewise-linear y at x over ascending xs.

    Beyond either end the end segment is extended by at most `reach` of its own width.
    """
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError("an interpolation needs two or more points with a value each")
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise ModelError("interpolation points must rise")
    if not all(math.isfinite(value) for value in (x, *xs, *ys)):
        raise ModelError("a value is not finite")
    low = xs[0] - reach * (xs[1] - xs[0])
    high = xs[-1] + reach * (xs[-1] - xs[-2])
    if not low <= x <= high:
        raise ModelError(f"{x:.6g} lies beyond the measured {xs[0]:.6g} to {xs[-1]:.6g}")
    index = 1
    while index < len(xs) - 1 and x > xs[index]:
        index += 1
    share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + share * (ys[index] - ys[index - 1])


@dataclass
class Delay:
    """Loop delay against the ramp slope on the charging capacitor, in V/s and s.

    The delay is linear in 1/slope between the measured slopes and beyond them, which is exact
    for a threshold error (it adds offset / slope) and for a constant delay.
    """
    slopes: list
    delays: list

    def at(self, slope):
        if slope <= 0:
            raise ModelError("the ramp slope is not positive")
        order = sorted(zip(self.slopes, self.delays), reverse=True)
        return interpolate(1 / slope, [1 / each for each, _ in order], [delay for _, delay in order],
                           reach=math.inf)


@dataclass
class Timer:
    """Two capacitors with their comparators.

    reset is each capacitor's own C, the part that its reset empties every period. charging
    adds the steering node, whose charge is handed on from one capacitor to the next, so it
    sets the ramp slope but not the charge of a period. threshold is each comparator's static
    trip, and delay each comparator's loop delay, from the ramp's crossing of that trip to the
    hand-over, against its ramp slope.

    Through the loop delay the current still charges the capacitor and the steering node
    together, and the reset empties only the capacitor's share, so a half-period is
    C V_th / I + t_d C / C_charging.
    """
    reset: tuple
    charging: tuple
    threshold: tuple
    delay: tuple

    def slope(self, current):
        return current * 2 / sum(self.charging)

    def half_periods(self, current):
        if current <= 0:
            raise ModelError("the capacitor current is not positive")
        return [c * level / current + c / total * table.at(current / total)
                for c, total, level, table in zip(self.reset, self.charging, self.threshold, self.delay)]

    def frequency(self, current):
        period = sum(self.half_periods(current))
        if period <= 0:
            raise ModelError("the loop delays leave no period")
        return 1 / period


@dataclass
class Range:
    """One range at the code it was measured with: the tap ratio V_r / vref, and against the film
    resistance the mirror ratio k_r and the film voltage's residue, V_film / V_r - 1."""
    ohms: list
    ratio: list
    residue: list
    tap: float
    leakage: float

    def terms(self, ohms):
        place = math.log10(ohms)
        logs = [math.log10(each) for each in self.ohms]
        return interpolate(place, logs, self.ratio), interpolate(place, logs, self.residue)


@dataclass
class Calibration:
    """Range 2 with the test pin selected, at every code: the mirror ratio, the residue of the
    test pin's voltage, and the capacitor node's leakage."""
    ratio: list
    residue: list
    leakage: list
    tap: float


class Converter:
    """f = k_r V_r / (2 R C V_th) / (1 + 2 f t_d C / C_charging), each term from the block decks of one
    corner and sample.

    The ranges are measured at one code, and other codes scale every mirror ratio by the
    ratio that range 2 shows at the calibration point, as the trim does by sizing the diode.
    """

    def __init__(self, vref, timer, calibration, ranges=None, code=None):
        if len(calibration.ratio) != 32 or len(calibration.residue) != 32 or len(calibration.leakage) != 32:
            raise ModelError("the calibration point needs every one of the 32 codes")
        self.vref, self.timer, self.calibration = vref, timer, calibration
        self.ranges, self.code = ranges, code

    def calibration_current(self, code):
        cal = self.calibration
        film = cal.tap * self.vref * (1 + cal.residue[code])
        return cal.ratio[code] * film / CAL_OHMS - cal.leakage[code]

    def calibration_frequency(self, code):
        """Range 2 with 110 kOhm on the test pin, as the search sees it."""
        return self.timer.frequency(self.calibration_current(code))

    def period(self, code):
        return 1 / self.calibration_frequency(code)

    def search(self):
        """The code the calibration logic picks against the model's oscillator: (code, steps, err)."""
        return search(self.period)

    def untrimmed_error_pct(self):
        return 100 * (self.calibration_frequency(UNTRIMMED_CODE) / CAL_HZ - 1)

    def frequency(self, range_, ohms, code):
        if self.ranges is None:
            raise ModelError("no range has been measured yet")
        measured = self.ranges[range_]
        ratio, residue = measured.terms(ohms)
        ratio *= self.calibration.ratio[code] / self.calibration.ratio[self.code]
        film = measured.tap * self.vref * (1 + residue)
        return self.timer.frequency(ratio * film / ohms - measured.leakage)

    def band(self, range_, code):
        """Film resistances at which the range reads the top and the bottom of the valid band."""
        return tuple(self.resistance_at(range_, hertz, code) for hertz in reversed(BAND_HZ))

    def resistance_at(self, range_, hertz, code):
        """The film at which the range reads `hertz`, by bisection in log R, and the end of the measured
        films ("low" or "high") that it lies beyond, if any. It is sought at most one interval past
        either end, and a film beyond that is taken at the end that it passed."""
        ohms = self.ranges[range_].ohms
        low, high = ohms[0] ** 2 / ohms[1], ohms[-1] ** 2 / ohms[-2]
        if self.frequency(range_, low, code) < hertz:
            return low, "low"
        if self.frequency(range_, high, code) > hertz:
            return high, "high"
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.frequency(range_, middle, code) > hertz:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high), None

    def overlaps(self, code):
        """Shared span of each pair of neighbouring ranges in % of the boundary resistance, each with
        whether it is a lower bound.

        A band end beyond the measured films is taken at the last film. Where that narrows the
        overlap (the bottom of the lower range beyond its highest film, or the top of the upper
        range beyond its lowest) the overlap found is a lower bound; the other way it cannot be
        bounded and the model fails.
        """
        bands = [self.band(range_, code) for range_ in range(4)]
        found = []
        for lower in range(3):
            (bottom, past_bottom), (top, past_top) = bands[lower][1], bands[lower + 1][0]
            if past_bottom == "low" or past_top == "high":
                raise ModelError(f"ranges {lower} and {lower + 1} share no span that the measured films bound")
            found.append((100 * (bottom - top) / DECADE_START[lower + 1], bool(past_bottom or past_top)))
        return found


def least(values):
    """The smallest overlap, the one that binds."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick from")
    return min(values)


def pieces(frequencies, density, low=0.0, high=math.inf, steps=40):
    """(middle, width, level) over the spectrum between low and high, the density taken log-log
    between its points."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise ModelError("a spectrum needs two or more points")
    if any(value <= 0 or not math.isfinite(value) for value in (*frequencies, *density)):
        raise ModelError("a spectrum holds a value that is not positive or not finite")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ModelError("spectrum frequencies must rise")
    for (f1, s1), (f2, s2) in zip(zip(frequencies, density), zip(frequencies[1:], density[1:])):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        for step in range(steps):
            fa = start * (stop / start) ** (step / steps)
            fb = start * (stop / start) ** ((step + 1) / steps)
            middle = math.sqrt(fa * fb)
            yield middle, fb - fa, s1 * (s2 / s1) ** (math.log(middle / f1) / math.log(f2 / f1))


def allan_variance(frequencies, density, gate=GATE_S, below=math.inf):
    """Allan variance at the gate time of a fractional frequency with the given one-sided
    spectral density (1/Hz), counting only frequencies under `below`."""
    total = 0.0
    for middle, width, level in pieces(frequencies, density, high=below):
        x = math.pi * middle * gate
        # the weight swings faster than the grid above one cycle per gate, so its mean stands in
        weight = math.sin(x) ** 4 / x ** 2 if x < 2 * math.pi else 3 / (8 * x ** 2)
        total += 2 * level * weight * width
    return total


def band_power(frequencies, density, above, below=math.inf):
    """Integral of a one-sided power density between two frequencies."""
    return sum(level * width for _, width, level in pieces(frequencies, density, low=above, high=below))


def fractional_variance(hertz, current, slope, threshold, current_noise, comparator_noise, gate):
    """Allan variance of the frequency over a gate, from the noise of the capacitor current and of
    the comparators. This is an estimate.

    current_noise is (frequencies, A/sqrt(Hz)) of the capacitor current, and comparator_noise
    (frequencies, V/sqrt(Hz)) of a comparator referred to its input. Current noise and the
    comparator's noise below half the oscillation frequency move the frequency (f follows I
    and 1/V_th); the comparator's noise from there to its own band moves each crossing by
    v / slope on its own, which adds up over the 2 f T crossings of the gate.
    """
    frequencies, amplitude = current_noise
    fractional = allan_variance(frequencies, [(each / current) ** 2 for each in amplitude], gate)
    frequencies, amplitude = comparator_noise
    power = [each ** 2 for each in amplitude]
    fractional += allan_variance(frequencies, [each / threshold ** 2 for each in power], gate, below=hertz / 2)
    crossing = math.sqrt(band_power(frequencies, power, hertz / 2, COMPARATOR_BAND_HZ)) / slope
    return fractional + 2 * hertz * gate * crossing ** 2 / gate ** 2


def resolution_pct(hertz, current, slope, threshold, current_noise, comparator_noise, gate=GATE_S):
    """One sigma of a reciprocal count over the gate, in % of reading: the noise of
    fractional_variance and a count that is good to one clock tick. This is an estimate."""
    count = 1 / (CLOCK_HZ * gate)
    fractional = fractional_variance(hertz, current, slope, threshold, current_noise, comparator_noise, gate)
    return 100 * math.sqrt(count ** 2 + fractional)


def period_jitter_s(hertz, current, slope, threshold, current_noise, comparator_noise):
    """Period jitter in seconds rms: the period T times the Allan deviation over a gate of T.
    This is an estimate.

    For white noise of the frequency it is the rms deviation of one period from the mean, and
    each crossing's own noise counts twice, as a period holds two; flicker and drift slower than
    a period count only as far as they change one period against the next.
    """
    period = 1 / hertz
    return period * math.sqrt(fractional_variance(hertz, current, slope, threshold, current_noise,
                                                  comparator_noise, period))
