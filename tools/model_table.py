#!/usr/bin/env python3
"""Markdown table of the model against the transistors at every linearity point and band end of one
corner, from the command.log of a model bench run and of a trim bench run (spec/model/CORNER and
spec/trim/CORNER of a run folder)."""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from trim import BAND_ENDS, POINTS, films  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SETS = (("lin", POINTS), ("band", BAND_ENDS))


class TableError(ValueError):
    pass


def figures(text, source):
    """Every 'name = number' line of a log; a name printed twice or a value that is no number fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise TableError(f"{source}: {name} is printed twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise TableError(f"{source}: {name} is not a number: {value}")
        found[name] = float(value)
    return found


def points():
    """(prefix, range, label, film in ohms) of every point that the trim bench reads."""
    return [(prefix, range_, label, ohms) for prefix, table in SETS for range_, label, ohms in films(table)]


def film_text(ohms):
    for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm")):
        if ohms >= scale:
            return f"{ohms / scale:.4g} {unit}"
    return f"{ohms:.4g} Ohm"


def rows(model, trim):
    """(point, film, model error, transistor error, difference) in % of reading, each error against
    its own 1/R line through its own calibration point."""
    found, missing = [], []
    for prefix, range_, label, ohms in points():
        name = f"{prefix}_err_pct_r{range_}_{label}"
        if f"model_{name}" not in model:
            missing.append(f"model_{name} in the model log")
        if name not in trim:
            missing.append(f"{name} in the trim log")
        if f"model_{name}" in model and name in trim:
            found.append((f"range {range_} {label}", ohms, model[f"model_{name}"], trim[name],
                          model[f"model_{name}"] - trim[name]))
    if missing:
        raise TableError(f"no value for {', '.join(missing)}")
    return found


def table(model_path, trim_path):
    model_path, trim_path = Path(model_path), Path(trim_path)
    for path in (model_path, trim_path):
        if not path.is_file():
            raise TableError(f"{path} is missing")
    if model_path.parent.name != trim_path.parent.name:
        raise TableError(f"the logs come from different corners ({model_path.parent.name} and "
                         f"{trim_path.parent.name})")
    model = figures(model_path.read_text(errors="replace"), model_path)
    trim = figures(trim_path.read_text(errors="replace"), trim_path)
    lines = [f"Corner {model_path.parent.name}. Error against each one's 1/R line through its calibration point, "
             "in % of reading.", "",
             "| point | film | model | transistors | difference |", "|---|---|---|---|---|"]
    for point, ohms, model_error, circuit_error, difference in rows(model, trim):
        lines.append(f"| {point} | {film_text(ohms)} | {model_error:.3f} | {circuit_error:.3f} | {difference:+.3f} |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("model_log")
    parser.add_argument("trim_log")
    parser.add_argument("--out")
    options = parser.parse_args(arguments)
    try:
        text = table(options.model_log, options.trim_log)
    except TableError as error:
        sys.exit(f"model_table: {error}")
    if options.out:
        Path(options.out).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
