#!/usr/bin/env python3
"""Period jitter against frequency on every range, from the model bench's jitter.txt at each corner.

The jitter is the model's estimate from .noise at the held operating point (benches/model.py)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, NullFormatter, NullLocator  # noqa: E402
from corner_runs import corner_runs  # noqa: E402

RANGES = 4
STYLES = ("-", "--", ":")


def read_table(path):
    """{range: [(frequency in Hz, jitter in s rms)]} from one run's jitter.txt, frequencies rising."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"{path}: not found")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            range_, _, hertz, seconds = int(fields[0]), float(fields[1]), float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            sys.exit(f"{path}:{number}: not a line of range, film, frequency and jitter: {line.strip()}")
        if len(fields) != 4 or not 0 <= range_ < RANGES or not (hertz > 0 and seconds > 0):
            sys.exit(f"{path}:{number}: not a line of range, film, frequency and jitter: {line.strip()}")
        found.setdefault(range_, []).append((hertz, seconds))
    missing = [str(range_) for range_ in range(RANGES) if len(found.get(range_, ())) < 2]
    if missing:
        sys.exit(f"{path}: fewer than two points on range {', '.join(missing)}")
    return {range_: sorted(points) for range_, points in found.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=PATH of a model run's jitter.txt")
    parser.add_argument("--out", default="doc/jitter.png")
    args = parser.parse_args()

    tables = []
    for corner, path in corner_runs(args.runs):
        tables.append((corner, read_table(path)))

    figure, (absolute, relative) = plt.subplots(1, 2, figsize=(10, 3.6), dpi=80)
    for style, (corner, table) in zip(STYLES * len(tables), tables):
        for range_, points in sorted(table.items()):
            mhz = [hertz / 1e6 for hertz, _ in points]
            label = f"range {range_}, {corner}"
            absolute.plot(mhz, [seconds * 1e12 for _, seconds in points], style, marker="o", markersize=3,
                          color=f"C{range_}", label=label)
            relative.plot(mhz, [seconds * hertz * 1e6 for hertz, seconds in points], style, marker="o",
                          markersize=3, color=f"C{range_}", label=label)
    for axis in (absolute, relative):
        axis.set_xscale("log")
        axis.xaxis.set_major_locator(FixedLocator([0.5, 1, 2, 5]))
        axis.xaxis.set_minor_locator(NullLocator())
        axis.set_xticklabels(["0.5", "1", "2", "5"])
        axis.set_xlabel("oscillation frequency (MHz)")
        axis.grid(True, which="both", alpha=0.3)
    absolute.set_yscale("log")
    ticks = [100, 200, 500, 1000, 2000, 5000]
    absolute.yaxis.set_major_locator(FixedLocator(ticks))
    absolute.yaxis.set_minor_formatter(NullFormatter())
    absolute.set_yticklabels([str(tick) for tick in ticks])
    absolute.set_ylabel("period jitter (ps rms)")
    relative.set_ylabel("period jitter (ppm of the period)")
    relative.set_ylim(bottom=0)
    relative.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.suptitle("period jitter, model estimate from .noise (T times the Allan deviation at T); "
                    "made by tools/plot_jitter.py from the model bench", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
