"""Writes doc/crossings.md from the crossing runs under build/crossings."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PASSIVES = {"high": "high", "low": "low", None: "typical"}


class CrossingError(Exception):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def run_figures(runs, bench, corner):
    folder = Path(runs) / bench / "spec" / bench / corner
    logs = sorted(folder.glob("*.log"))
    if not logs:
        return None
    figures = {}
    for log in logs:
        figures.update(parse_figures(log.read_text(errors="replace")))
    return figures or None


def judge(row, value):
    if value is None:
        return "no value"
    if "max" in row and value > row["max"]:
        return "missed"
    if "min" in row and value < row["min"]:
        return "missed"
    return "met"


def worst(row, values):
    present = [value for value in values if value is not None]
    if not present:
        return None
    return max(present) if "max" in row else min(present)


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


def number(value):
    return "no value" if value is None else f"{value:.4g}"


def collect(config, runs):
    corners = [corner["name"] for corner in config["corner"]]
    results = {}
    for bench in config["bench"]:
        for corner in corners:
            results[bench["name"], corner] = run_figures(runs, bench["name"], corner)
    return corners, results


def render(config, corners, results, command):
    lines = ["# Corner crossings", ""]
    lines.append("This file is written by tools/crossings.py from the run folders under build/crossings, "
                 "and is not edited by hand.")
    lines.append("")
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("extracted")]
    source = "the schematics with estimated wire loads"
    if drawn:
        source += ", except " + ", ".join(drawn) + ", which is simulated from its extracted layout"
    lines.append("Each block's shortest bench and the whole-circuit bench are run once at four crossings "
                 f"that the specification's ranges allow, outside sign-off. Figures come from {source}. "
                 "The limits are the budgets of the architecture, applied at every crossing.")
    lines.append("")
    lines.append("| crossing | process | supply | temperature | resistors and capacitors |")
    lines.append("|---|---|---|---|---|")
    for corner in config["corner"]:
        passives = PASSIVES[corner.get("res")]
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")
    lines.append("")

    lines.append("## Results")
    lines.append("")
    lines.append("| row | figure | limit | " + " | ".join(corners) + " | worst | status |")
    lines.append("|---|---|---|" + "---|" * len(corners) + "---|---|")
    misses = []
    for row in config.get("spec", []):
        bench, name = row["figure"].split(".", 1)
        values = []
        statuses = []
        for corner in corners:
            figures = results.get((bench, corner)) or {}
            value = figures.get(name)
            values.append(value)
            status = judge(row, value)
            statuses.append(status)
            if status != "met":
                misses.append(f"{row['name']} at {corner}: {number(value)} ({limit_text(row)})")
        overall = "met" if all(status == "met" for status in statuses) else \
            ("no value" if "no value" in statuses else "missed")
        cells = " | ".join(number(value) for value in values)
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {cells} | "
                     f"{number(worst(row, values))} | {overall} |")
    lines.append("")

    lines.append("## Misses")
    lines.append("")
    if misses:
        lines.append("The rows below missed their limit or printed no value at the crossing named.")
        lines.append("")
        lines.extend(f"- {miss}" for miss in misses)
    else:
        lines.append("Every row met its limit at every crossing.")
    lines.append("")

    lines.append("## Other figures")
    lines.append("")
    lines.append("These are printed by the benches for the record and hold no limit here.")
    judged = {row["figure"] for row in config.get("spec", [])}
    for bench in config["bench"]:
        names = []
        for corner in corners:
            for name in results.get((bench["name"], corner)) or {}:
                if f"{bench['name']}.{name}" not in judged and name not in names:
                    names.append(name)
        if not names:
            continue
        lines.append("")
        lines.append(f"| {bench['name']} | " + " | ".join(corners) + " |")
        lines.append("|---|" + "---|" * len(corners))
        for name in names:
            cells = " | ".join(number((results.get((bench["name"], corner)) or {}).get(name)) for corner in corners)
            lines.append(f"| {name} | {cells} |")
    lines.append("")

    lines.append("## Command")
    lines.append("")
    lines.append(f"    {command}")
    lines.append("")
    return "\n".join(lines)


def failures(config, corners, results):
    found = []
    for bench in config["bench"]:
        for corner in corners:
            if not results.get((bench["name"], corner)):
                found.append(f"{bench['name']} at {corner}: no run log or no figure")
    for row in config.get("spec", []):
        bench, name = row["figure"].split(".", 1)
        for corner in corners:
            figures = results.get((bench, corner)) or {}
            if name not in figures:
                found.append(f"{row['name']} at {corner}: {row['figure']} not printed")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--runs", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--command", default="make crossings")
    args = parser.parse_args(argv)

    try:
        config = tomllib.loads(Path(args.config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {args.config}: {error}") from error
    if not config.get("corner") or not config.get("bench"):
        raise CrossingError(f"{args.config} names no corners or no benches")

    corners, results = collect(config, args.runs)
    Path(args.out).write_text(render(config, corners, results, args.command))

    # The file is written even with holes in it, so the holes can be read, but the run still fails.
    found = failures(config, corners, results)
    for item in found:
        print(item, file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
