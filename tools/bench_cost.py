#!/usr/bin/env python3
"""Markdown table of the time steps and CPU seconds of each bench at each corner of a sign-off run."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, transient_cost  # noqa: E402

BENCHES = ["whole", "trim", "supply", "startup", "current"]
CORNERS = ["tt", "ss_cold", "ff_hot"]


def printed(text, name):
    """The last value printed as `name = number` in a log."""
    found = re.findall(rf"(?m)^{name} = (.*)$", text)
    if not found:
        raise MeasureError(f"no line '{name} = ...'")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"'{name} = {found[-1].strip()}' is not a number") from None


def folder_cost(folder):
    """(steps, CPU seconds) of one bench run: a deck's own rusage lines, or the totals a command bench prints."""
    folder = Path(folder)
    deck, command = folder / "run.log", folder / "command.log"
    try:
        if deck.is_file():
            return transient_cost(deck.read_text(errors="replace"))
        if command.is_file():
            text = command.read_text(errors="replace")
            steps, seconds = printed(text, "steps"), printed(text, "cpu_s")
            if steps < 1 or steps != int(steps) or not 0 <= seconds < float("inf"):
                raise MeasureError(f"steps = {steps} and cpu_s = {seconds} are no cost")
            return int(steps), seconds
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from None
    raise MeasureError(f"{folder} holds neither run.log nor command.log")


def costs(runs, benches, corners):
    """{(bench, corner): (steps, seconds)} for every bench folder and corner folder there is.

    A bench with no corner folder at all is an error, a corner it was not run at is left out.
    """
    found = {}
    for bench in benches:
        ran = [corner for corner in corners if (Path(runs) / bench / corner).is_dir()]
        if not ran:
            raise MeasureError(f"{Path(runs) / bench} has none of the corners {', '.join(corners)}")
        for corner in ran:
            found[bench, corner] = folder_cost(Path(runs) / bench / corner)
    return found


def table(found, benches, corners):
    lines = ["| bench | " + " | ".join(f"{corner} steps | {corner} CPU s" for corner in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for bench in benches:
        cells = []
        for corner in corners:
            steps, seconds = found.get((bench, corner), (None, None))
            cells += ["", ""] if steps is None else [f"{steps:,}", f"{seconds:,.0f}"]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    total_steps = sum(steps for steps, _ in found.values())
    total_seconds = sum(seconds for _, seconds in found.values())
    lines.append("")
    lines.append(f"In all {total_steps:,} time steps and {total_seconds:,.0f} CPU seconds.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="a sign-off run's spec folder, holding BENCH/CORNER/")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--out", help="markdown file to write, else standard output")
    args = parser.parse_args()
    try:
        text = table(costs(args.runs, args.benches, args.corners), args.benches, args.corners)
    except MeasureError as error:
        sys.exit(f"bench_cost: {error}")
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
