"""Writes doc/mismatch.md from the trim runs under build/mismatch."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from crossings import parse_figures

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
POINT = re.compile(r"^lin_err_pct_r(\d)_(lo|mid|hi)$")
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
COLUMNS = ["code", "cal_error_pct", "linearity_error_pct"]
# a seed whose log holds neither its figures nor the bench's failure was stopped or is still running
NOT_FINISHED = "no figure (the run did not finish)"


class MismatchError(Exception):
    pass


def limits(config):
    found = {}
    for row in config.get("spec", []):
        bench, name = row["figure"].split(".", 1)
        if bench == "trim":
            found[name] = row
    for name in ("cal_error_pct", "linearity_error_pct"):
        if name not in found or "max" not in found[name]:
            raise MismatchError(f"no row with a max holds trim.{name}")
    return found


def seed_of(folder, sample):
    # the seed is the one in the header that signoff gave the run, else its default, the sample number
    for deck in [folder / "header.spice", *sorted(folder.glob("*.sp"))]:
        if not deck.exists():
            continue
        match = SEED.search(deck.read_text(errors="replace"))
        if match:
            return int(match.group(1))
    return sample


def read_samples(runs, corner):
    folder = Path(runs) / corner / "spec" / "trim"
    samples = []
    for run in sorted(folder.glob(f"{corner}_sample_*")):
        match = SAMPLE.match(run.name)
        if not match or match.group("corner") != corner:
            continue
        number = int(match.group("sample"))
        # a command bench's output is command.log, a deck's run.log
        figures, failure = {}, None
        for log in (run / "command.log", run / "run.log"):
            if log.exists():
                text = log.read_text(errors="replace")
                figures.update(parse_figures(text))
                # the bench's own last word on a failure, as "trim: reason"
                failure = next((line for line in reversed(text.splitlines()) if line.startswith("trim: ")), failure)
        samples.append({"sample": number, "seed": seed_of(run, number), "figures": figures, "failure": failure})
    samples.sort(key=lambda item: item["sample"])
    return samples


def verdict(sample, rows):
    figures = sample["figures"]
    missing = [name for name in COLUMNS if name not in figures]
    if missing:
        if sample.get("failure"):
            return "miss (no " + ", ".join(missing) + "; " + sample["failure"] + ")"
        return NOT_FINISHED
    reasons = []
    for name in ("cal_error_pct", "linearity_error_pct"):
        if figures[name] > rows[name]["max"]:
            reasons.append(f"{name} over {rows[name]['max']}")
    if figures.get("search_err", 0) != 0:
        reasons.append("search error flag")
    return "miss (" + ", ".join(reasons) + ")" if reasons else "met"


def worst(values):
    present = [value for value in values if value is not None]
    return max(present) if present else None


def worst_point(figures):
    """The linearity point of largest error, as "range N hi (+E.EE)", or "no value" without points."""
    points = {name: value for name, value in figures.items() if POINT.match(name)}
    if not points:
        return "no value"
    name = max(points, key=lambda key: abs(points[key]))
    match = POINT.match(name)
    return f"range {match.group(1)} {match.group(2)} ({points[name]:+.2f})"


def number(value, digits=3):
    return "no value" if value is None else f"{value:.{digits}f}"


def render(rows, table, command):
    lines = ["# Trim search under mismatch", ""]
    lines.append("This file is written by tools/mismatch.py from the run folders under build/mismatch, "
                 "and is not edited by hand.")
    lines.append("")
    lines.append("The trim bench runs the search at 110 kOhm on range 2 and then reads the linearity points, "
                 "once for each fixed mismatch seed at each corner. Figures come from the schematic cells "
                 "with the extracted mirror. The band ends (0.83 R0 and 12.5 R0), which the sign-off run "
                 "reads at every corner, are not run here, to keep the record within a session. "
                 f"A seed meets when its calibration error is at most {rows['cal_error_pct']['max']}% and its "
                 f"linearity error at most {rows['linearity_error_pct']['max']}% of reading. "
                 "A seed that misses, or fails with no figure, stays in the table as a miss. A seed "
                 "whose run did not finish is listed as such and counts as neither met nor missed.")
    lines.append("")
    lines.append("| corner | seed | code | cal_error_pct | linearity_error_pct | worst point | result |")
    lines.append("|---|---|---|---|---|---|---|")
    summary = []
    for corner, samples in table:
        verdicts = [verdict(sample, rows) for sample in samples]
        for sample, result in zip(samples, verdicts):
            figures = sample["figures"]
            code = figures.get("code")
            lines.append(f"| {corner} | {sample['seed']} | {'no value' if code is None else int(code)} | "
                         f"{number(figures.get('cal_error_pct'))} | {number(figures.get('linearity_error_pct'))} | "
                         f"{worst_point(figures)} | {result} |")
        unfinished = verdicts.count(NOT_FINISHED)
        misses = len(verdicts) - unfinished - verdicts.count("met")
        summary.append((corner, len(samples), unfinished, misses,
                        worst([sample["figures"].get("cal_error_pct") for sample in samples]),
                        worst([sample["figures"].get("linearity_error_pct") for sample in samples])))
    lines.append("")
    lines.append("## Summary")
    lines.append("")
    lines.append("| corner | seeds | not finished | misses | worst cal_error_pct | worst linearity_error_pct |")
    lines.append("|---|---|---|---|---|---|")
    for corner, count, unfinished, misses, calibration, linearity in summary:
        lines.append(f"| {corner} | {count} | {unfinished} | {misses} | {number(calibration)} | {number(linearity)} |")
    lines.append("")
    lines.append("## Command")
    lines.append("")
    lines.append(f"    {command}")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="benches/mismatch.toml")
    parser.add_argument("--runs", default="build/mismatch")
    parser.add_argument("--out", default="doc/mismatch.md")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--least", type=int, default=8, help="fewest seeds a corner must have")
    parser.add_argument("--command", default="make mismatch")
    args = parser.parse_args(argv)

    try:
        config = tomllib.loads(Path(args.config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"cannot read {args.config}: {error}") from error
    rows = limits(config)

    table = [(corner, read_samples(args.runs, corner)) for corner in args.corners]
    Path(args.out).write_text(render(rows, table, args.command))

    # Misses are results and go in the table; too few seeds or a seed without figures is a failed run.
    problems = []
    for corner, samples in table:
        if len(samples) < args.least:
            problems.append(f"{corner}: {len(samples)} seeds, at least {args.least} needed")
        for sample in samples:
            missing = [name for name in COLUMNS if name not in sample["figures"]]
            if missing:
                problems.append(f"{corner} seed {sample['seed']}: no {', '.join(missing)}")
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MismatchError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
