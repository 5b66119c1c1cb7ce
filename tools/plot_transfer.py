#!/usr/bin/env python3
"""Transfer curve of every range and its error after calibration, from the trim bench's logs."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from corner_runs import corner_runs  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402

DECADE_START = [1e3, 10e3, 100e3, 1e6]
POINTS = {"top": 5 / 6, "lo": 1.0, "mid": 10 ** 0.5, "hi": 10.0, "bottom": 12.5}
LINEARITY = ("lo", "mid", "hi")
ERROR = re.compile(r"^(?:lin|band)_err_pct_r(\d)_(top|lo|mid|hi|bottom) = (\S+)$")
CAL = re.compile(r"^cal_freq_mhz = (\S+)$")
MARKERS = ["o", "s", "^"]


def read_log(path):
    """Errors by (range, point) and the calibrated frequency; every linearity point must be there."""
    errors, calibrated = {}, None
    for line in Path(path).read_text().splitlines():
        if match := ERROR.match(line.strip()):
            errors[int(match[1]), match[2]] = float(match[3])
        elif match := CAL.match(line.strip()):
            calibrated = float(match[1]) * 1e6
    missing = [(range_, label) for range_ in range(4) for label in LINEARITY if (range_, label) not in errors]
    if calibrated is None or missing:
        sys.exit(f"{path}: {len(missing)} linearity points missing and {'no' if calibrated is None else 'a'} calibration figure")
    return errors, calibrated


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=command.log of a trim bench run")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", default="doc/transfer.png")
    args = parser.parse_args()

    figure, (curve, error) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    runs = corner_runs(args.runs)
    for number, (corner, log) in enumerate(runs):
        errors, calibrated = read_log(log)
        marker = MARKERS[number % len(MARKERS)]
        for range_, start in enumerate(DECADE_START):
            labels = [label for label in POINTS if (range_, label) in errors]
            ohms = [start * POINTS[label] for label in labels]
            line = [calibrated * 110e3 / value * start / 100e3 for value in ohms]
            measured = [hertz * (1 + errors[range_, label] / 100) for hertz, label in zip(line, labels)]
            colour = f"C{range_}"
            if number == 0:
                curve.loglog(ohms, [value / 1e6 for value in measured], marker + "-", color=colour, label=f"range {range_}")
            error.semilogx(ohms, [errors[range_, label] for label in labels], marker + "-", color=colour,
                           label=corner if range_ == 0 else None)

    curve.set_xlabel("film resistance (Ohm)")
    curve.set_ylabel(f"frequency (MHz), {runs[0][0]}")
    curve.yaxis.set_major_formatter(ScalarFormatter())
    curve.yaxis.set_minor_formatter(ScalarFormatter())
    curve.grid(True, which="both", alpha=0.3)
    curve.legend(fontsize=7)
    error.set_xlabel("film resistance (Ohm)")
    error.set_ylabel("error against 1/R line (%)")
    error.axhline(5, color="grey", linestyle="--")
    error.axhline(-5, color="grey", linestyle="--")
    error.grid(True, which="both", alpha=0.3)
    error.legend(fontsize=7, title="corner (marker)", title_fontsize=7)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
