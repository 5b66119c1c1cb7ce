#!/usr/bin/env python3
"""gm/ID tables of the kit devices used in the converter, swept in ngspice."""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
LENGTHS = [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]
SHORTEST = {"pfet_01v8_lvt": 0.35}
WIDTH = 2.0
VDS = 0.6


def deck(device, polarity, lengths, corner, temp, out):
    sign = 1 if polarity == "n" else -1
    area = WIDTH * 0.29
    lines = [f"gm/id sweep {device}", f".lib {KIT} {corner}", f".temp {temp}", f"vd d 0 {sign * VDS}", "vg g 0 0"]
    probes = []
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={area} as={area} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")
        probes += [f"@m.xm{index}.msky130_fd_pr__{device}[{name}]" for name in ("gm", "id", "gds", "vth")]
    lines += [".control", "set num_threads=1", "save " + " ".join(probes),
              f"dc vg 0 {sign * 1.8} {sign * 0.01}", f"wrdata {out} " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, polarity, corner, temp, folder):
    lengths = [length for length in LENGTHS if length >= SHORTEST.get(device, 0.15)]
    out = folder / f"{device}.dat"
    path = folder / f"{device}.sp"
    path.write_text(deck(device, polarity, lengths, corner, temp, out))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if run.returncode != 0 or not out.exists():
        sys.exit(f"ngspice failed on {device}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    rows = []
    for step, line in enumerate(line for line in out.read_text().split("\n") if line.strip()):
        fields = [float(word) for word in line.split()]
        vgs = 0.01 * step
        for index, length in enumerate(lengths):
            gm, current, gds, vth = (fields[8 * index + 2 * k + 1] for k in range(4))
            current = abs(current)
            if current > 0:
                rows.append((length, vgs, abs(gm) / current, current / WIDTH, abs(gm) / max(abs(gds), 1e-30), abs(vth)))
    if len(rows) < 100 * len(lengths):
        sys.exit(f"sweep of {device} gave {len(rows)} points")
    return sorted(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()

    target = Path(args.out)
    target.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        for device, polarity in DEVICES.items():
            lines = ["l_um,vgs_v,gm_id_per_v,id_per_w_a_per_um,gm_gds,vth_v"]
            for length, vgs, gm_id, density, gain, vth in sweep(device, polarity, args.corner, args.temp, Path(scratch)):
                lines.append(f"{length},{vgs:.2f},{gm_id:.3f},{density:.4e},{gain:.1f},{vth:.3f}")
            table = target / f"{device}_{args.corner}.csv"
            table.write_text("\n".join(lines) + "\n")
            print(f"wrote {table}")


if __name__ == "__main__":
    main()
