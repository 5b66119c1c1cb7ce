#!/usr/bin/env python3
"""Trim search by the calibration logic at 110 kOhm, then the linearity points and band ends at the picked code."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic import compile_design  # noqa: E402
from measure import (CAL_HZ, MeasureError, error_pct, read_columns, rising_edges,  # noqa: E402
                     search_record, settled_period, transient_cost, worst)

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TEST_OHMS = 110e3
# The sensor carries a film far from the test resistor while cal is high, so a search or a
# calibration point that reads the sensor in place of the test pin picks another code.
FAR_OHMS = 1e3
DECADE_START = [1e3, 10e3, 100e3, 1e6]
POINTS = {"lo": 1.0, "mid": 10 ** 0.5, "hi": 10.0}
# readings are valid from 6 MHz down to 0.4 MHz
BAND_ENDS = {"top": 5 / 6, "bottom": 12.5}
TOP_CODE = 31
# the points after the search are independent runs, each with its own deck and data file
WORKERS = int(os.environ.get("TRIM_WORKERS", "3"))
# the mismatch record takes the calibration and the linearity points only
BAND = os.environ.get("TRIM_BAND_ENDS", "1") != "0"
SETTLED = 1e-3
# Every point runs at reltol 1e-4 and trtol 1, which hold the step short at the comparator's edge,
# so on the ramps the step can grow to a 200th of the period, but never past 3 ns. At trtol 7 the
# periods scattered by up to 0.14% at ff_hot, and at 0.4 MHz a step of 12 ns let a swap come early
# or late at ss_cold and ff_hot, and one of 6 ns still did at ff_hot.
STEP_PERIODS = 1 / 200
MAX_STEP_S = 3e-9
RELTOL = 1e-4
# steps through the comparator and latch edges of one period at that tolerance
EDGE_STEPS = 500
# settling of the mirror's cascode gate on range 3 at 1 MOhm, which grows with R
# the drawn mirror's wiring doubles it against the schematic
RANGE3_SETTLE_S = 1.6e-6
# time steps and CPU seconds of every run so far, by run name
COSTS = {}

DECK = """trim bench run {name}
.include {header}
.include {netlist}
.param vsup={{vdd}} range={range} code={code} calon={calon} rsensor={ohms} switchtime=1 later=0 latercal=0
.include {root}/cells/dialrange.spice
.include {root}/benches/controls.inc
.include {root}/benches/board.inc
.include {root}/benches/held.inc
.include {cells}
{options}
.control
save v(osc)
tran {step} {stop}
rusage tranpoints trantime
wrdata {name}.dat v(osc)
.endc
.end
"""

# the logic in Icarus beside the transistors: reset released at 1 us, then at most
# 256 clocks and six steps of 1023 ticks
SEARCH_STOP_S = 1e-6 + (256 + 6 * 1023) / 50e6 + 1e-6
# the counts are read on the 50 MHz clock, so the step only has to keep each edge within a tick
SEARCH_STEP_S = 1e-9

SEARCH_DECK = """trim search through the calibration logic
.include {header}
.include {netlist}
.param vsup={{vdd}} rsensor={ohms}
.include {root}/cells/dialrange.spice
.include {root}/benches/logic.inc
.include {root}/benches/board.inc
.include {root}/benches/held.inc
.include {cells}
.model logic d_cosim simulation="ivlng" sim_args=["{design}"] delay=10p
* the run stops some 20 ns after done, once every pin has settled
rlate done done_late 10k
clate done_late 0 1p
.control
save v(done_late) v(done) v(err) v(trim4_in) v(trim3_in) v(trim2_in) v(trim1_in) v(trim0_in)
stop when v(done_late) > {nearly}
tran {step} {stop}
rusage tranpoints trantime
wrdata search.dat v(done) v(err) v(trim4_in) v(trim3_in) v(trim2_in) v(trim1_in) v(trim0_in)
.endc
.end
"""


def logic_search(folder):
    """Code picked by the calibration logic itself, run through d_cosim against the whole converter."""
    design = str(compile_design(folder, "dialrange_cal_cosim", [ROOT / "benches/logic/dialrange_cal_cosim.sv"]).resolve())
    # ngspice lowercases the path of the compiled design and then hangs on a file it cannot open
    if design != design.lower():
        raise MeasureError(f"the compiled logic's path {design} has capitals, which d_cosim cannot open")
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "search.sp"
    deck.write_text(SEARCH_DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                       root=ROOT, cells=STANDARD_CELLS, ohms=FAR_OHMS, design=design,
                                       nearly=0.9 * vdd, step=f"{SEARCH_STEP_S:.3e}", stop=f"{SEARCH_STOP_S:.4e}"))
    log = folder / "search.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    # With d_cosim in the circuit, the stop at done is reported as a convergence failure and
    # ngspice exits non-zero, so that exit passes only where the stop condition was met.
    if done.returncode != 0 and "condition met: stop" not in log.read_text(errors="replace"):
        raise MeasureError(f"ngspice failed on {deck.name}, see {log}")
    COSTS["search"] = transient_cost(log.read_text(errors="replace"))
    columns = read_columns(folder / "search.dat", 7)
    return search_record(columns[0], columns[1], columns[3], columns[5::2], vdd)


def simulate(folder, name, range_, code, calon, ohms, hertz):
    """Period of osc from a transient that starts at the held operating point, None if it stood still."""
    step, stop = step_of(hertz), stop_time(range_, ohms, hertz)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, cells=STANDARD_CELLS, options=f".option reltol={RELTOL:g} trtol=1", range=range_, code=code,
                                calon=calon, ohms=ohms,
                                step=f"{step:.3e}", stop=f"{stop:.3e}"))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck.name}, see {log}")
    COSTS[name] = transient_cost(log.read_text(errors="replace"))
    times, values = read_columns(folder / f"{name}.dat", 1)
    edges = rising_edges(times, values, float(os.environ["SIGNOFF_VDD"]) / 2)
    if len(edges) < 2:
        return None
    # the second period after the held start runs long while the gate line settles
    return settled_period(edges, skip=2, least=6, tolerance=SETTLED, last=8)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    trials, code, err, ended = logic_search(folder)
    print(f"trim pins in turn from t = 0: {' '.join(str(trial) for trial in trials)}")
    print(f"search_done_us = {ended * 1e6:.3f}")
    print(f"code = {code}")
    print(f"code_from_bottom = {code}")
    print(f"code_from_top = {TOP_CODE - code}")
    print(f"search_err = {err}")

    # the calibration point, and the test resistor's value on the sensor with cal low
    cases = [(f"cal_{code}", 1, FAR_OHMS), (f"sensor_{code}", 0, TEST_OHMS)]
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        found = list(pool.map(lambda case: simulate(folder, case[0], 2, code, case[1], case[2], CAL_HZ), cases))
    if None in found:
        raise MeasureError(f"no oscillation at the picked code {code} in {cases[found.index(None)][0]}")
    calibrated, sensor = (1 / period for period in found)
    print(f"cal_freq_mhz = {calibrated / 1e6:.5f}")
    print(f"cal_error_pct = {abs(error_pct(calibrated, CAL_HZ)):.3f}")
    print(f"sensor_freq_mhz = {sensor / 1e6:.5f}")
    print(f"sensor_vs_cal_pct = {error_pct(sensor, calibrated):.3f}")

    # the linearity points and the band ends share one pool, the longest runs first
    sets = [("lin", POINTS, False)] + ([("band", BAND_ENDS, True)] if BAND else [])
    found = readings(folder, code, calibrated, sets)
    print(f"linearity_error_pct = {abs(worst(found['lin'])):.3f}")
    if BAND:
        band_ends(*found["band"])


def band_ends(errors, misses):
    """The band ends are a record that no row holds, so a point that gives no reading is listed as a miss."""
    for name, reason in misses:
        print(f"band point {name} missed: {reason}")
    print(f"band_misses = {len(misses)}")
    if not misses:
        print(f"band_error_pct = {abs(worst(errors)):.3f}")


def step_of(hertz):
    """Largest timestep of a point's transient."""
    return min(STEP_PERIODS / hertz, MAX_STEP_S)


def stop_time(range_, ohms, hertz):
    return 10.5 / hertz + (RANGE3_SETTLE_S * float(ohms) / 1e6 if range_ == 3 else 0.5e-6)


def run_cost(range_, ohms, hertz):
    """Time steps of a point's transient: the ramps at the step cap, and the edges of each period."""
    stop = stop_time(range_, ohms, hertz)
    return stop / step_of(hertz) + EDGE_STEPS * stop * hertz


def films(points):
    """(range, label, film in ohms) of every range at each of points' multiples of its decade start."""
    return [(range_, label, start * multiple) for range_, start in enumerate(DECADE_START)
            for label, multiple in points.items()]


def line_hz(calibrated, range_, ohms):
    """The 1/R line through the calibration point, on range_ at a film of ohms."""
    return calibrated * (TEST_OHMS / ohms) * (DECADE_START[range_] / DECADE_START[2])


def readings(folder, code, calibrated, sets):
    """Errors against the 1/R line through the calibration point, at each point of every range, for
    each (prefix, points, keep_going) of sets, run in one pool from the costliest point down.

    Returns {prefix: errors}, or {prefix: (errors, misses)} where keep_going is set, a point that
    gives no reading then being one of the misses as (name, reason).
    """
    cases = [(prefix, keep_going, f"{prefix}_r{range_}_{label}", range_, ohms, line_hz(calibrated, range_, ohms))
             for prefix, points, keep_going in sets for range_, label, ohms in films(points)]

    def run(case):
        prefix, keep_going, name, range_, ohms, line = case
        try:
            period = simulate(folder, name, range_, code, 0, f"{ohms:.6g}", line)
        except MeasureError as error:
            if not keep_going:
                raise
            return str(error)
        return period if period is not None else f"no oscillation at {ohms:.6g} Ohm on range {range_}"

    order = sorted(cases, key=lambda case: -run_cost(case[3], case[4], case[5]))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        periods = dict(zip((case[2] for case in order), pool.map(run, order)))

    found = {}
    for prefix, points, keep_going in sets:
        errors, misses = [], []
        for _, _, name, range_, ohms, line in (case for case in cases if case[0] == prefix):
            period = periods[name]
            if isinstance(period, str):
                if not keep_going:
                    raise MeasureError(period)
                misses.append((name, period))
                continue
            errors.append(error_pct(1 / period, line))
            print(f"{name.replace(prefix, prefix + '_err_pct', 1)} = {errors[-1]:.3f}")
        found[prefix] = (errors, misses) if keep_going else errors
    print_costs(COSTS)
    return found


def print_costs(costs):
    for name, (steps, seconds) in costs.items():
        print(f"steps_{name} = {steps}")
        print(f"cpu_s_{name} = {seconds:.2f}")
    print(f"runs = {len(costs)}")
    print(f"steps = {sum(steps for steps, _ in costs.values())}")
    print(f"cpu_s = {sum(seconds for _, seconds in costs.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"trim: {error}")
