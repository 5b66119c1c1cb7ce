#!/usr/bin/env python3
"""Block decks of the converter at one corner and sample, the model built from them, and the
calibration logic in Icarus against the model's oscillator."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
from measure import CAL_HZ, MeasureError, error_pct, reachable_codes, read_columns, rising_edges  # noqa: E402
from dialrange import (CAL_OHMS, DECADE_START, Calibration, Converter, Delay, ModelError, Range,  # noqa: E402
                       Timer, least, period_jitter_s, resolution_pct)
from trim import BAND_ENDS, POINTS, films, line_hz  # noqa: E402

DECKS = HERE / "model"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CODES = 32
# ramps of the timer deck in mV/ns, each from an ideal current sized on 1.47 pF (a capacitor with
# the steering node); the deck reads back the slope that each current gave
RAMP_MV_PER_NS = (0.25, 0.5, 1.2, 2.5, 4.5, 7.0)
RAMP_SIZING_F = 1.47e-12
# the rest of capb's ramp from 0.42 V, then a whole ramp of capa and of capb, with a quarter to spare
RAMP_SPAN_V = 0.85
RAMP_STEPS = 200
RAMP_MAX_STEP_S = 1e-9
# depths under the comparator's static trip between which the ramp is read and extrapolated to it
RAMP_READ_V = (0.15, 0.05)
# windows and steps of the sweeps that find each comparator's static trip about vth, each centred on
# the trip that the one before found; mismatch put one trip 46 mV under vth (ss_cold, 70 C)
TRIP_SWEEPS = ((0.1, 5e-3), (5e-3, 0.5e-3), (0.6e-3, 0.1e-3))
# loop delay budget, 2 ns at 4.5 mV/ns and 5 ns at 0.5 mV/ns, linear in 1/slope
BUDGET_S = 1.625e-9
BUDGET_S_V_PER_S = 1.6875e-9 * 1e6
# films of each range in units of R0: the decade ends, mid-decade and beyond both band ends
RANGE_POINTS = (0.75, 1.0, 1.78, 3.16, 5.62, 10.0, 13.3, 18.0)
LEAKAGE_POINT = 10.0
# films of each range, across its decade, where the capacitor current's noise is run for period jitter
JITTER_POINTS = (1.0, 1.78, 3.16, 5.62, 10.0)
LOGIC_BENCH = [ROOT / "benches/logic/cal_time_tb.sv", ROOT / "benches/logic/oscillator_model.sv"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TIMER_POINT = """
* {label:g} mV/ns
alter icharge dc = {current:.6e}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata timer_{index}.dat v(xdut.capa) v(xdut.capb) v(xdut.cha) v(xdut.chb)
destroy all
"""

RANGE_POINT = """
alter vrange dc = {range}
alter vlog dc = {log:.9f}
op
let {name}_current = i(vcapa)
let {name}_film = v(sensor)
let {name}_tap = v(xdut.vset)
let {name}_reference = v(vref)
let {name}_leakage = @m.xdut.xtimer.xmresa.msky130_fd_pr__nfet_01v8[id]
print {name}_current {name}_film {name}_tap {name}_reference {name}_leakage
destroy all
"""
RANGE_TERMS = ("current", "film", "tap", "reference", "leakage")

RANGE_NOISE = """
alter vrange dc = {range}
alter rsensor = {ohms:.6g}
noise v(senseout) vreference dec 10 10 100meg
setplot previous
wrdata noise_{name}.dat onoise_spectrum
alter rsensor = 1e15
"""


class Figures:
    """Figures in the order they are printed; one that cannot be had is left out and marks the run failed."""

    def __init__(self):
        self.failed = []

    def put(self, name, compute, digits=4):
        try:
            value = compute()
        except (MeasureError, ModelError, ZeroDivisionError, ValueError) as error:
            self.failed.append(f"{name}: {error}")
            return None
        if not math.isfinite(value):
            self.failed.append(f"{name}: not finite")
            return None
        print(f"{name} = {value:.{digits}f}")
        return value


def trip_sweeps():
    """Control lines that sweep each comparator's input with the other capacitor held high and print
    trip_a and trip_b, the level at which q or qb falls; a trip not found prints -1."""
    lines = []
    for side, other, output in (("a", "b", "q"), ("b", "a", "qb")):
        lines += [f"alter vcap{other} dc = 0.7", "set centre = $threshold"]
        for window, step in TRIP_SWEEPS:
            lines += [f"let low = $centre - {window:g}", f"let high = $centre + {window:g}",
                      f"dc vcap{side} $&low $&high {step:g}", "let trip = -1",
                      f"meas dc trip when v(xdut.xtimer.{output})=$middle fall=1", "set centre = $&trip"]
        lines += [f"let trip_{side} = trip", f"print trip_{side}"]
    return "\n".join(lines)


def fill(template, **values):
    """A deck template with each @NAME@ replaced; a placeholder left over is a fault of the template."""
    text = (DECKS / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name.upper()}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise MeasureError(f"{template} has no value for {', '.join(left)}")
    return text


def common():
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": ROOT,
            "cells": STANDARD_CELLS, "trips": trip_sweeps()}


def run_deck(folder, name, text):
    """Run one deck with ngspice and return what it printed; a failed run or a reported error is refused.

    Messages go to a file of their own, because on a shared stream they can land inside a printed number.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, messages = folder / f"{name}.log", folder / f"{name}.messages"
    with open(log, "w") as out, open(messages, "w") as notes:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=notes)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck.name}, see {log}")
    printed_text = log.read_text(errors="replace")
    bad = [line for line in (printed_text + messages.read_text(errors="replace")).splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line
           or "Timestep too small" in line]
    if bad:
        raise MeasureError(f"{deck.name}: {bad[0].strip()}")
    return printed_text


def printed(text, names):
    """The values a deck printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+) = (\S+)\s*", line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{match[1]} was printed twice")
            if not re.fullmatch(NUMBER, match[2]):
                raise MeasureError(f"{match[1]} is not a number: {match[2]}")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise MeasureError("a printed value is not finite")
    return found


def table(path, count, rows):
    """A wrdata file of `count` signals over one shared sweep, as (sweep, [values...]) rows."""
    columns = read_columns(path, count)
    sweep = columns[0]
    if any(columns[2 * index] != sweep for index in range(count)):
        raise MeasureError(f"{path}: the signals do not share one sweep")
    if len(sweep) != rows:
        raise MeasureError(f"{path} holds {len(sweep)} points where {rows} were expected")
    return sweep, [columns[2 * index + 1] for index in range(count)]


def balance(points):
    """Input at which a comparator's first stage balances, from (input, output difference) points
    of which two adjacent ones must bracket the balance."""
    points = sorted(points)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 >= 0 >= y1 and y0 != y1:
            return x0 + (x1 - x0) * y0 / (y0 - y1)
    raise MeasureError(f"no balance between {points[0][0]:.4f} V and {points[-1][0]:.4f} V")


def calibration_terms(folder, text):
    """Trim codes at the calibration point, both capacitors, both comparators' static trips and the
    balance of their first stages."""
    codes, (current, pin, tap, threshold, reference, leakage) = table(folder / "calibration_codes.dat", 6, CODES)
    if [round(code) for code in codes] != list(range(CODES)):
        raise MeasureError("the code sweep did not step 0 to 31")
    if min(current) <= 0 or min(pin) <= 0:
        raise MeasureError("a code gave no capacitor current or no test pin voltage")
    names = ["c_charging_a", "c_reset_b", "c_charging_b", "c_reset_a", "balance_low_level", "balance_high_level"]
    names += [f"balance_{side}_{place}" for side in "ab" for place in ("low", "high", "level", "middle")]
    values = printed(text, names)
    ratio = [(i + leak) / (v / CAL_OHMS) for i, leak, v in zip(current, leakage, pin)]
    calibration = Calibration(ratio=ratio, residue=[v / r - 1 for v, r in zip(pin, tap)], leakage=list(leakage),
                              tap=tap[16] / reference[16])
    balances = tuple(balance([(values["balance_low_level"], values[f"balance_{side}_low"]),
                              (values[f"balance_{side}_level"], values[f"balance_{side}_middle"]),
                              (values["balance_high_level"], values[f"balance_{side}_high"])]) for side in "ab")
    reset = (values["c_reset_a"], values["c_reset_b"])
    charging = (values["c_charging_a"], values["c_charging_b"])
    if not all(0 < c < 10e-12 for c in (*reset, *charging)) or not all(r < c for r, c in zip(reset, charging)):
        raise MeasureError(f"capacitances out of their place: reset {reset}, charging {charging}")
    return calibration, reference[16], threshold[16], reset, charging, trips(text), balances


def falling_edges(times, values, level):
    return rising_edges(times, [-value for value in values], -level)


def slope_label(slope):
    return f"{slope:g}".replace(".", "p")


def timer_deck():
    points = []
    for index, slope in enumerate(RAMP_MV_PER_NS):
        rate = slope * 1e6
        ramp = (RAMP_SPAN_V / 2) / rate
        points.append(TIMER_POINT.format(label=slope, current=rate * RAMP_SIZING_F, index=index,
                                         step=min(ramp / RAMP_STEPS, RAMP_MAX_STEP_S),
                                         stop=1.25 * RAMP_SPAN_V / rate + 20e-9))
    return fill("timer.sp", points="".join(points), **common())


def ramp_delay(times, ramp, start, end, trip):
    """Slope of one ramp and its loop delay, from the ramp's crossing of the comparator's static trip,
    extrapolated from RAMP_READ_V under it, to the hand-over at `end`."""
    inside = [(time, value) for time, value in zip(times, ramp) if start <= time <= end]
    levels = [trip - depth for depth in RAMP_READ_V]
    moments = []
    for level in levels:
        found = [edge for edge in rising_edges([time for time, _ in inside], [value for _, value in inside], level)
                 if not moments or edge > moments[-1]]
        if not found:
            raise MeasureError(f"the ramp did not reach {level:.3f} V before its hand-over at {end * 1e9:.2f} ns")
        moments.append(found[0])
    slope = (levels[1] - levels[0]) / (moments[1] - moments[0])
    return slope, end - (moments[1] + RAMP_READ_V[1] / slope)


def ramp_delays(path, supply, levels):
    """(slope, delay) of capa's and then capb's first whole ramp, each handed over when its phase falls."""
    times, capa, times_b, capb, times_c, cha, times_d, chb = read_columns(path, 4)
    if not times == times_b == times_c == times_d:
        raise MeasureError(f"{path}: the signals do not share one time axis")
    level = supply / 2
    edges = {name: (rising_edges(times, phase, level), falling_edges(times, phase, level))
             for name, phase in (("a", cha), ("b", chb))}
    if not edges["b"][1]:
        raise MeasureError(f"{path}: capb never handed over")
    moments = [edges["b"][1][0]]
    spans = []
    for name in "ab":
        connects = [edge for edge in edges[name][0] if edge > moments[-1]]
        hands = [edge for edge in edges[name][1] if connects and edge > connects[0]]
        if not connects or not hands:
            raise MeasureError(f"{path}: cap{name} was not charged and handed on within the run")
        spans.append((connects[0], hands[0]))
        moments.append(hands[0])
    return tuple(ramp_delay(times, ramp, start, end, level)
                 for ramp, (start, end), level in zip((capa, capb), spans, levels))


def delay_budget(slope):
    return BUDGET_S + BUDGET_S_V_PER_S / slope


def trips(text):
    """Each comparator's static trip as the deck printed it; a sweep that found none left -1."""
    values = printed(text, ["trip_a", "trip_b"])
    found = (values["trip_a"], values["trip_b"])
    if not all(0 < level < 1 for level in found):
        raise MeasureError(f"no static trip within {TRIP_SWEEPS[0][0] * 1e3:g} mV of vth: {found}")
    return found


def timer_delays(folder, text, supply, count=len(RAMP_MV_PER_NS)):
    """Each comparator's loop delay against its ramp slope."""
    levels = trips(text)
    found = [ramp_delays(folder / f"timer_{index}.dat", supply, levels) for index in range(count)]
    return tuple(Delay(slopes=[pair[side][0] for pair in found], delays=[pair[side][1] for pair in found])
                 for side in range(2))


def negative(delays):
    """Loop delays below zero, each of which fails the bench.

    A comparator cannot hand over before its ramp reaches its static trip, so a negative delay
    means that the delay holds an error of some other term.
    """
    return [f"loop delay of cap{side} {delay * 1e9:.3f} ns at {slope / 1e6:.3f} mV/ns is negative"
            for side, table in zip("ab", delays) for slope, delay in zip(table.slopes, table.delays) if delay < 0]


def budget_ratio(delays):
    """The largest loop delay of either comparator as a multiple of its budget at its slope."""
    ratios = [delay / delay_budget(slope) for table in delays for slope, delay in zip(table.slopes, table.delays)]
    if not ratios:
        raise MeasureError("no loop delay was measured")
    return max(ratios)


def print_delays(delays):
    for side, table in zip("ab", delays):
        for nominal, slope, delay in zip(RAMP_MV_PER_NS, table.slopes, table.delays):
            label = slope_label(nominal)
            print(f"ramp_mv_per_ns_{side}_{label} = {slope / 1e6:.4f}")
            print(f"delay_ns_{side}_{label} = {delay * 1e9:.3f}")
            print(f"delay_budget_ns_{side}_{label} = {delay_budget(slope) * 1e9:.3f}")


def point_name(range_, index):
    return f"r{range_}p{index}"


def ranges_deck(code):
    points, noises = [], []
    for range_ in range(4):
        for index, multiple in enumerate(RANGE_POINTS):
            points.append(RANGE_POINT.format(range=range_, log=math.log10(multiple * DECADE_START[range_]),
                                             name=point_name(range_, index)))
        for multiple in JITTER_POINTS:
            noises.append(RANGE_NOISE.format(range=range_, ohms=multiple * DECADE_START[range_],
                                             name=point_name(range_, RANGE_POINTS.index(multiple))))
    return fill("ranges.sp", code=code, points="".join(points), noise="".join(noises), **common())


def range_terms(text):
    """Each range's mirror ratio and residue over its films, its tap ratio and its leakage at 10 R0,
    and each range's capacitor currents at its films (RANGE_POINTS)."""
    names = [f"{point_name(range_, index)}_{term}" for range_ in range(4) for index in range(len(RANGE_POINTS))
             for term in RANGE_TERMS]
    values = printed(text, names)
    ranges, currents = [], []
    place = RANGE_POINTS.index(LEAKAGE_POINT)
    for range_ in range(4):
        ohms = [multiple * DECADE_START[range_] for multiple in RANGE_POINTS]
        current, film, tap, reference, leakage = ([values[f"{point_name(range_, index)}_{term}"]
                                                    for index in range(len(RANGE_POINTS))] for term in RANGE_TERMS)
        if min(current) <= 0 or min(film) <= 0 or min(tap) <= 0:
            raise MeasureError(f"range {range_} gave no capacitor current or no film voltage at some film")
        ratio = [(i + leak) / (v / r) for i, leak, v, r in zip(current, leakage, film, ohms)]
        ranges.append(Range(ohms=ohms, ratio=ratio, residue=[v / t - 1 for v, t in zip(film, tap)],
                            tap=tap[place] / reference[place], leakage=leakage[place]))
        currents.append(current)
    return ranges, currents


def spectrum(path):
    frequencies, values = read_columns(path, 1)
    return frequencies, values


def comparator_spectrum(folder):
    """The comparator's output noise referred to its input by its low-frequency gain, so that the
    roll-off of its first stage bounds the band."""
    frequencies, output, frequencies_in, referred = read_columns(folder / "comparator_noise.dat", 2)
    if frequencies != frequencies_in or min(output) <= 0 or min(referred) <= 0:
        raise MeasureError("comparator noise is garbled")
    gain = output[0] / referred[0]
    return frequencies, [each / gain for each in output]


JITTER_HEADER = ("# period jitter estimated by the model bench (benches/model.py) from .noise at each film\n"
                 "# range film_ohm frequency_hz jitter_s_rms\n")


def jitter_rows(folder, converter, currents, threshold):
    """(range, place in RANGE_POINTS, film, frequency, period jitter) at each range's JITTER_POINTS,
    at the picked code."""
    comparator = comparator_spectrum(folder)
    rows = []
    for range_ in range(4):
        for multiple in JITTER_POINTS:
            place = RANGE_POINTS.index(multiple)
            ohms = multiple * DECADE_START[range_]
            hertz = converter.frequency(range_, ohms, converter.code)
            current = currents[range_][place]
            seconds = period_jitter_s(hertz, current, converter.timer.slope(current), threshold,
                                      spectrum(folder / f"noise_{point_name(range_, place)}.dat"), comparator)
            rows.append((range_, place, ohms, hertz, seconds))
    return rows


def logic_time(folder, converter):
    """Done time, code and err of the calibration logic in Icarus against the model's period at every code."""
    missing = [path for path in (HERE / "logic.py", *LOGIC_BENCH) if not path.is_file()]
    if missing:
        raise MeasureError(f"{', '.join(str(path.relative_to(ROOT)) for path in missing)} not found")
    from logic import compile_design
    periods = folder / "periods_ps.txt"
    periods.write_text("".join(f"{round(converter.period(code) * 1e12)}\n" for code in range(CODES)))
    image = compile_design(folder, "cal_time", LOGIC_BENCH)
    done = subprocess.run(["vvp", "-n", str(image), f"+periods={periods}"], capture_output=True, text=True, cwd=folder)
    (folder / "cal_time.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the logic bench stopped with code {done.returncode}, see {folder / 'cal_time.log'}")
    found = {}
    for name in ("done_us", "code", "err"):
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", done.stdout)
        if len(values) != 1:
            raise MeasureError(f"the logic bench printed {len(values)} values of {name}, one was expected")
        found[name] = float(values[0])
    return found


def calibrated_model(folder, supply):
    """The model from the calibration and timer decks, the search run on it, and the ranges measured
    at the code it picked. Returns (converter, steps, err, capacitor currents of each range at its films, vth)."""
    calibration, vref, vth, reset, charging, thresholds, balances = calibration_terms(
        folder, run_deck(folder, "calibration", fill("calibration.sp", **common())))
    for side, level in zip("ab", balances):
        print(f"balance_{side}_offset_mv = {(level - vth) * 1e3:.3f}")
    before = cpu_seconds()
    delays = timer_delays(folder, run_deck(folder, "timer", timer_deck()), supply)
    print(f"timer_cpu_s = {cpu_seconds() - before:.1f}")
    print_delays(delays)
    timer = Timer(reset=reset, charging=charging, threshold=thresholds, delay=delays)
    converter = Converter(vref=vref, timer=timer, calibration=calibration)
    code, steps, err = converter.search()
    converter.ranges, currents = range_terms(run_deck(folder, "ranges", ranges_deck(code)))
    converter.code = code
    return converter, steps, err, currents, vth


def print_terms(converter, vth):
    timer, vref = converter.timer, converter.vref
    print(f"tap_ratio_vth = {vth / vref:.6f}")
    for range_, measured in enumerate(converter.ranges):
        print(f"tap_ratio_r{range_} = {measured.tap:.6f}")
        print(f"leakage_pa_r{range_} = {measured.leakage * 1e12:.3f}")
    for side, c_reset, c_charging, level in zip("ab", timer.reset, timer.charging, timer.threshold):
        print(f"c_{side}_pf = {c_reset * 1e12:.4f}")
        print(f"c_{side}_steering_pf = {(c_charging - c_reset) * 1e12:.4f}")
        print(f"threshold_{side}_offset_mv = {(level - vth) * 1e3:.3f}")


def trim_points(converter, code):
    """(name, model frequency, error against the model's own 1/R line through its calibration point) at
    every linearity point and band end that the trim bench reads, named as the trim bench names them."""
    calibrated = converter.calibration_frequency(code)
    rows = []
    for prefix, points in (("lin", POINTS), ("band", BAND_ENDS)):
        for range_, label, ohms in films(points):
            hertz = converter.frequency(range_, ohms, code)
            rows.append((f"{prefix}_r{range_}_{label}", hertz, error_pct(hertz, line_hz(calibrated, range_, ohms))))
    return rows


def print_trim_points(converter, code):
    print(f"model_cal_freq_mhz = {converter.calibration_frequency(code) / 1e6:.5f}")
    for name, hertz, error in trim_points(converter, code):
        prefix, rest = name.split("_", 1)
        print(f"model_{prefix}_mhz_{rest} = {hertz / 1e6:.5f}")
        print(f"model_{prefix}_err_pct_{rest} = {error:.3f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = Figures()

    converter, steps, err, currents, vth = calibrated_model(folder, float(os.environ["SIGNOFF_VDD"]))
    code, timer = converter.code, converter.timer
    # The bench fails on a negative delay after printing its figures. A delay over its budget is the
    # comparator's own miss and is judged as a figure, which the model carries as measured.
    figures.failed += negative(timer.delay)
    figures.put("delay_budget_ratio", lambda: budget_ratio(timer.delay), 3)
    print_terms(converter, vth)
    for trial, ticks in steps:
        print(f"step code {trial}: {'timeout' if ticks is None else ticks} ticks")
    print(f"model_code = {code}")
    print(f"model_search_err = {int(err)}")
    figures.put("model_cal_error_pct", lambda: error_pct(converter.calibration_frequency(code), CAL_HZ), 3)
    figures.put("untrimmed_error_pct", lambda: abs(converter.untrimmed_error_pct()), 3)

    def overlaps():
        found = converter.overlaps(code)
        for lower, (value, bound) in enumerate(found):
            print(f"overlap_pct_r{lower}{lower + 1} = {value:.3f}")
            if bound:
                print(f"ranges {lower} and {lower + 1}: a band end lies beyond the measured films, so this overlap "
                      "is a lower bound")
        return least(value for value, _ in found)

    figures.put("overlap_pct", overlaps, 3)

    try:
        print_trim_points(converter, code)
    except ModelError as error:
        figures.failed.append(f"trim points: {error}")

    threshold = sum(timer.threshold) / 2

    def resolution():
        comparator = comparator_spectrum(folder)
        place = RANGE_POINTS.index(LEAKAGE_POINT)
        found = []
        for range_ in range(4):
            hertz = converter.frequency(range_, LEAKAGE_POINT * DECADE_START[range_], code)
            current = currents[range_][place]
            value = resolution_pct(hertz, current, timer.slope(current), threshold,
                                   spectrum(folder / f"noise_{point_name(range_, place)}.dat"), comparator)
            print(f"resolution_pct_r{range_} = {value:.5f}")
            found.append(value)
        print("resolution is an estimate from .noise at the held operating point, which has no periodic noise")
        return max(found)

    figures.put("resolution_pct", resolution, 5)

    def jitter():
        rows = jitter_rows(folder, converter, currents, threshold)
        (folder / "jitter.txt").write_text(JITTER_HEADER + "".join(
            f"{range_} {ohms:.6g} {hertz:.6g} {seconds:.6g}\n" for range_, _, ohms, hertz, seconds in rows))
        for range_, place, _, _, seconds in rows:
            print(f"jitter_ps_{point_name(range_, place)} = {seconds * 1e12:.2f}")
        print("period jitter is an estimate from .noise at the held operating point, which has no periodic noise; "
              "jitter.txt holds each point's film and frequency")
        return max(seconds * hertz * 1e6 for _, _, _, hertz, seconds in rows)

    figures.put("jitter_ppm", jitter, 2)

    def calibration_time():
        found = logic_time(folder, converter)
        print(f"logic_code = {found['code']:.0f}")
        print(f"logic_err = {found['err']:.0f}")
        picked = round(found["code"])
        if picked != code:
            # the logic's window opens at any phase of the clock, so each of its counts may read a tick more
            if picked in reachable_codes(converter.period):
                print(f"the logic picked code {picked} and the model's search {code}: the search ends on either "
                      "with its counts read one tick apart")
            else:
                figures.failed.append(f"the logic picked code {picked}, which the model's search reaches with no "
                                      f"count read one tick apart (it picked {code})")
        return found["done_us"]

    figures.put("cal_done_us", calibration_time, 3)
    print(f"model_cpu_s = {cpu_seconds():.1f}")

    if figures.failed:
        sys.exit("model: " + "; ".join(figures.failed))


def cpu_seconds():
    """CPU time of this process and of the simulators it waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError) as failure:
        sys.exit(f"model: {failure}")
