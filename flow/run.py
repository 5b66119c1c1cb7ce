#!/usr/bin/env python3
"""OpenROAD flow of dialrange_cal and its sign-off figures."""
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
CORES = os.environ.get("FLOW_CORES", "3")
# The flow's work is bounded by counts (the stock 30 congestion and 64 detailed
# routing iterations); these are only hang guards. Alone on 3 cores the flow takes
# 5.5 minutes of wall time and 8.5 of CPU time; in one sign-off run, sharing the
# machine with the analog benches, it passed 20 minutes. Both guards sit below the
# bench's own limit of 60 minutes, so that a hang is reported here with its stage.
FLOW_TIMEOUT_S = 3000
TIMING_TIMEOUT_S = 600
# anything beyond this is OpenSTA's infinity, so no path was timed
NO_PATH_NS = 1e6

TIMING = """read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup_slack [sta::worst_slack -max]"
puts "hold_slack [sta::worst_slack -min]"
"""

# a net of two or more pins with no wire is unrouted, whatever the router said
CENSUS = """read_db {odb}
set unrouted 0
set cells 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net isSpecial] || [$net getSigType] in {{POWER GROUND}}}} continue
  set pins [expr {{[llength [$net getITerms]] + [llength [$net getBTerms]]}}]
  if {{$pins >= 2 && [$net getWire] eq "NULL"}} {{
    puts "unrouted net [$net getName]"
    incr unrouted
  }}
}}
foreach inst [[ord::get_db_block] getInsts] {{
  if {{![[$inst getMaster] isFiller] && [[$inst getMaster] getType] ne "CORE_WELLTAP"}} {{ incr cells }}
}}
puts "unrouted_nets $unrouted"
puts "cell_count $cells"
report_design_area
"""


class FlowError(Exception):
    pass


def last_stage(logs):
    """Name of the newest stage log under a flow's logs folder, or 'none'."""
    found = sorted(Path(logs).glob("**/*.log"), key=lambda path: path.stat().st_mtime) if logs else []
    return found[-1].stem if found else "none"


def run(command, log, timeout, env=None, stages=None):
    """Run a command in its own process group, log its output, and return that output.

    On a time-out the message names the newest log under stages, the step that was running."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            where = f" in stage {last_stage(stages)}" if stages else ""
            raise FlowError(f"{command[0]} timed out after {timeout} s{where}, see {log}")
    text = Path(log).read_text(errors="replace")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")
    return text


def number(text, name):
    """The one value printed as 'name value'."""
    found = re.findall(rf"^{re.escape(name)}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{name} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite: {found[0]}")
    return value


def slacks(text):
    """Setup and hold slack in ns from one corner's timing run."""
    setup, hold = number(text, "setup_slack"), number(text, "hold_slack")
    if abs(setup) > NO_PATH_NS or abs(hold) > NO_PATH_NS:
        raise FlowError("no timed path")
    return setup, hold


def worst(values):
    """Corner and value of the smallest slack."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=values.get)
    return corner, values[corner]


def route_violations(text):
    """Violations left by the detailed router, from the last count in its log."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FlowError("route log holds no violation count")
    return int(found[-1])


def results_dir(text):
    found = re.findall(r"^RESULTS_DIR: (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("make printed no RESULTS_DIR")
    return Path(found[0])


def main(overrides):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    # a stale result would pass a changed design, so every run starts empty
    shutil.rmtree(work, ignore_errors=True)
    runtime = work / "runtime"
    runtime.mkdir(parents=True, mode=0o700)
    env = dict(os.environ, XDG_RUNTIME_DIR=str(runtime))
    make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *overrides]

    start = time.monotonic()
    run(make, work / "flow.log", FLOW_TIMEOUT_S, env, stages=work / "logs")
    minutes = (time.monotonic() - start) / 60
    printed = run(make + ["print-RESULTS_DIR"] + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
                  work / "print.log", 60, env)
    results = results_dir(printed)
    logs = Path(str(results).replace("/results/", "/logs/", 1))
    odb, spef, route_log = results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log"
    for path in (odb, spef, route_log):
        if not path.is_file():
            raise FlowError(f"flow left no {path}")

    setup, hold = {}, {}
    for corner in CORNERS:
        found = re.findall(rf"^{corner.upper()}_LIB_FILES: (\S+)\s*$", printed, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no single Liberty file for the {corner} corner")
        script = work / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(liberty=found[0], odb=odb, sdc=SDC, spef=spef))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work / f"timing_{corner}.log",
                   TIMING_TIMEOUT_S, env)
        setup[corner], hold[corner] = slacks(text)
        print(f"{corner}: setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns")

    script = work / "census.tcl"
    script.write_text(CENSUS.format(odb=odb))
    census = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work / "census.log",
                 TIMING_TIMEOUT_S, env)
    unrouted = int(number(census, "unrouted_nets"))
    violations = route_violations(route_log.read_text(errors="replace"))
    area = re.search(r"^Design area (\S+) um\^2", census, re.MULTILINE)
    if not area:
        raise FlowError("census printed no design area")
    print(f"{int(number(census, 'cell_count'))} cells, {area.group(1)} um^2, {violations} routing violations, "
          f"{unrouted} unrouted nets, flow {minutes:.1f} min on {CORES} cores")

    print(f"setup_slack_ns = {worst(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[1]:.4f}")
    print(f"violations = {violations + unrouted}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        sys.exit(f"flow: {error}")
