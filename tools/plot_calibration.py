#!/usr/bin/env python3
"""Picked trim code and calibration error at each corner and mismatch seed, from trim bench logs."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import parse_figures  # noqa: E402
from corner_runs import corner_runs  # noqa: E402
from mismatch import read_samples  # noqa: E402


def figures_of(log):
    figures = parse_figures(Path(log).read_text(errors="replace"))
    missing = [name for name in ("code", "cal_error_pct") if name not in figures]
    if missing:
        sys.exit(f"{log}: no {', '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=command.log of a trim bench run without mismatch")
    parser.add_argument("--mismatch", default="build/mismatch", help="run folders of make mismatch")
    parser.add_argument("--mismatch-corners", nargs="*", default=["tt", "ss_cold"])
    parser.add_argument("--out", default="doc/calibration.png")
    args = parser.parse_args()

    columns = []
    for corner, log in corner_runs(args.runs):
        figures = figures_of(log)
        columns.append((corner, [(figures["code"], figures["cal_error_pct"])]))
    for corner in args.mismatch_corners:
        samples = read_samples(args.mismatch, corner)
        if not samples:
            sys.exit(f"no mismatch samples for {corner} under {args.mismatch}")
        points = [(sample["figures"].get("code"), sample["figures"].get("cal_error_pct")) for sample in samples]
        # a seed whose run gave no figure (stopped, or not finished) is left out, and the label says how many
        read = [point for point in points if None not in point]
        if not read:
            sys.exit(f"no {corner} mismatch sample has a code and a calibration error")
        columns.append((f"{corner}\n{len(read)} of {len(points)} seeds", read))

    figure, (codes, errors) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for index, (label, points) in enumerate(columns):
        codes.plot([index] * len(points), [code for code, _ in points], "o", color=f"C{index}", alpha=0.7)
        errors.plot([index] * len(points), [error for _, error in points], "o", color=f"C{index}", alpha=0.7)
    for axis in (codes, errors):
        axis.set_xticks(range(len(columns)), [label for label, _ in columns], fontsize=7)
        axis.grid(True, alpha=0.3)
    codes.set_ylim(-1, 32)
    codes.axhline(4, color="grey", linestyle="--")
    codes.axhline(27, color="grey", linestyle="--")
    codes.set_ylabel("picked trim code")
    errors.axhline(2, color="grey", linestyle="--")
    errors.set_ylim(bottom=0)
    errors.set_ylabel("calibration error at 4.545 MHz (%)")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
