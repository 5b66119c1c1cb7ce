#!/usr/bin/env python3
"""Calibration logic in Icarus: the self-checking bench, held step by step against search(), and the reset test."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import CLOCK_HZ, COUNTED_CYCLES, MeasureError, search  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL = [ROOT / "rtl/dialrange_cal.sv"]
BENCH = [ROOT / "benches/logic/dialrange_cal_tb.sv", ROOT / "benches/logic/oscillator_model.sv"]
RESET_TEST = [ROOT / "benches/logic/dialrange_cal_reset_tb.sv"]
# the kit's functional models, read as libraries so that only the clock gate is elaborated
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


def kit_models(folder=KIT_VERILOG):
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise MeasureError(f"kit model {path} is missing")
    return [word for path in files for word in ("-l", str(path))]


def compile_design(folder, name, sources):
    """The sources compiled with the RTL and the kit's clock gate into one Icarus image."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the path")
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", *DEFINES, "-o", str(image), *map(str, sources + RTL), *kit_models()]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed on the {name} bench, see {folder / f'{name}.compile.log'}")
    return image


def compile_and_run(folder, name, sources):
    """Compile the sources with the RTL and the kit's clock gate, run them, and return what the bench printed."""
    image = compile_design(folder, name, sources)
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"vvp stopped with code {ran.returncode} in the {name} bench, see {folder / f'{name}.log'}")
    return ran.stdout


def summary(text, name):
    """The count on the bench's one `name = N` line."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{name} ")]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} lines give {name}, one was expected")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if found is None:
        raise MeasureError(f"garbled summary line '{lines[0]}'")
    return int(found.group(1))


def searches(text):
    """Searches the bench finished, as (steps, code, err), steps as (code, ticks) with ticks None for a timeout.

    A search is cut short by the next `begin` when a reset interrupts it.
    """
    finished, steps = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("begin", "step", "result"):
            continue
        if words[0] == "begin" and len(words) == 1:
            steps = []
            continue
        if steps is None:
            raise MeasureError(f"line {number}: '{line.strip()}' before any search began")
        if words[0] == "step" and len(words) == 3 and words[1].isdigit() and (words[2].isdigit() or words[2] == "timeout"):
            steps.append((int(words[1]), None if words[2] == "timeout" else int(words[2])))
        elif words[0] == "result" and len(words) == 3 and words[1].isdigit() and words[2] in ("0", "1"):
            finished.append((steps, int(words[1]), words[2] == "1"))
            steps = None
        else:
            raise MeasureError(f"line {number}: garbled '{line.strip()}'")
    return finished


class Disagreement(Exception):
    pass


def disagreements(steps, code, err):
    """Where search(), fed the logic's own counts, asks for other codes or ends elsewhere."""
    position = 0

    def period_at(trial):
        nonlocal position
        if position == len(steps):
            raise Disagreement(f"search() counts code {trial} after the logic's last step")
        counted, ticks = steps[position]
        position += 1
        if counted != trial:
            raise Disagreement(f"step {position}: search() counts code {trial} where the logic counted {counted}")
        return None if ticks is None else ticks / (COUNTED_CYCLES * CLOCK_HZ)

    try:
        found, _, found_err = search(period_at)
    except Disagreement as reason:
        return [str(reason)]
    problems = []
    if position != len(steps):
        problems.append(f"the logic took {len(steps)} steps where search() took {position}")
    if (found, found_err) != (code, err):
        problems.append(f"search() ends at code {found} err {int(found_err)} where the logic ends at code {code} err {int(err)}")
    return problems


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    text = compile_and_run(folder, "bench", BENCH)
    failures = summary(text, "failures")
    failed = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if len(failed) != failures:
        raise MeasureError(f"the bench counts {failures} failures but prints {len(failed)}")
    for line in failed:
        print(line)
    finished = searches(text)
    if not finished:
        raise MeasureError("the bench finished no search")
    for steps, code, err in finished:
        for problem in disagreements(steps, code, err):
            print(f"FAIL against search(): {problem}")
            failures += 1
    print(f"compared {len(finished)} searches with search()")

    unknown = summary(compile_and_run(folder, "reset", RESET_TEST), "unknown_outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"logic: {error}")
