#!/usr/bin/env python3
"""Transfer curve and linearity error from the trim bench's log."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402

DECADE_START = [1e3, 10e3, 100e3, 1e6]
POINTS = {"lo": 1.0, "mid": 10 ** 0.5, "hi": 10.0}
LINE = re.compile(r"^lin_err_pct_r(\d)_(lo|mid|hi) = (\S+)$")
CAL = re.compile(r"^cal_freq_mhz = (\S+)$")


def read_log(path):
    errors, calibrated = {}, None
    for line in Path(path).read_text().splitlines():
        if match := LINE.match(line.strip()):
            errors[int(match[1]), match[2]] = float(match[3])
        elif match := CAL.match(line.strip()):
            calibrated = float(match[1]) * 1e6
    if calibrated is None or len(errors) != 12:
        sys.exit(f"{path}: {len(errors)} linearity points and {'no' if calibrated is None else 'a'} calibration figure")
    return errors, calibrated


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="command.log of a trim bench run")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", default="doc/transfer.png")
    args = parser.parse_args()
    errors, calibrated = read_log(args.log)

    figure, (curve, error) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for range_, start in enumerate(DECADE_START):
        ohms = [start * multiple for multiple in POINTS.values()]
        line = [calibrated * 110e3 / value * start / 100e3 for value in ohms]
        measured = [hertz * (1 + errors[range_, label] / 100) for hertz, label in zip(line, POINTS)]
        curve.loglog(ohms, [value / 1e6 for value in measured], "o-", label=f"range {range_}")
        error.semilogx(ohms, [errors[range_, label] for label in POINTS], "o-", label=f"range {range_}")

    curve.set_xlabel("film resistance (Ohm)")
    curve.set_ylabel("frequency (MHz)")
    curve.yaxis.set_major_formatter(ScalarFormatter())
    curve.yaxis.set_minor_formatter(ScalarFormatter())
    curve.grid(True, which="both", alpha=0.3)
    curve.legend(fontsize=7)
    error.set_xlabel("film resistance (Ohm)")
    error.set_ylabel("error against 1/R line (%)")
    error.axhline(5, color="grey", linestyle="--")
    error.axhline(-5, color="grey", linestyle="--")
    error.grid(True, which="both", alpha=0.3)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
