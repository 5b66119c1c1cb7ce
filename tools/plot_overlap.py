#!/usr/bin/env python3
"""Overlap of neighbouring ranges at each corner and mismatch sample, from the model bench's logs."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PAIRS = ("r01", "r12", "r23")
OVERLAP = re.compile(r"^overlap_pct_(r01|r12|r23) = (\S+)$")
LIMIT = 10


def read_log(path):
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if match := OVERLAP.match(line.strip()):
            found[match[1]] = float(match[2])
    missing = [pair for pair in PAIRS if pair not in found]
    if missing:
        sys.exit(f"{path}: no overlap for {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the model bench's run folder, one folder a corner or sample")
    parser.add_argument("--out", default="doc/overlap.png")
    args = parser.parse_args()

    groups = {}
    for log in sorted(Path(args.runs).glob("*/command.log")):
        name = log.parent.name
        group = re.sub(r"_sample_\d+$", "", name)
        groups.setdefault(group, []).append(read_log(log))
    if not groups:
        sys.exit(f"no command.log under {args.runs}")

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for index, (group, logs) in enumerate(sorted(groups.items())):
        for offset, pair in enumerate(PAIRS):
            values = [log[pair] for log in logs]
            axis.plot([offset + 0.1 * (index - len(groups) / 2)] * len(values), values, "o", color=f"C{index}",
                      alpha=0.6, label=f"{group} ({len(values)})" if offset == 0 else None)
    axis.axhline(LIMIT, color="grey", linestyle="--")
    axis.axhline(41.7, color="grey", linestyle=":")
    axis.set_xticks(range(len(PAIRS)), ["ranges 0 and 1", "ranges 1 and 2", "ranges 2 and 3"])
    axis.set_ylabel("shared span (% of boundary R)")
    axis.set_ylim(0, 60)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
