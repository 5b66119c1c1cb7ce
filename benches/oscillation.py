#!/usr/bin/env python3
"""Figures of the top-level benches, from the waveforms that their decks write."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, error_pct, period_after, periods, read_columns, rising_edges,  # noqa: E402
                     settle_time, settled_period, worst)

MID_DECADE_HZ = 5e6 / 10 ** 0.5
SETTLED = 1e-3
HANDOVER_US = 0.5
HANDOVER_BAND = 5e-3


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply_volts():
    return float(os.environ["SIGNOFF_VDD"])


def osc_period(path, level, skip=1, tolerance=SETTLED, last=8):
    times, values = read_columns(path, 1)
    return settled_period(rising_edges(times, values, level), skip=skip, tolerance=tolerance, last=last)


def whole(here, level):
    errors = []
    for number in range(4):
        frequency = 1 / osc_period(here / f"whole_range{number}.dat", level)
        errors.append(error_pct(frequency, MID_DECADE_HZ))
        print(f"freq_mhz_r{number} = {frequency / 1e6:.5f}")
        print(f"error_pct_r{number} = {errors[-1]:.3f}")
    print(f"error_pct = {abs(worst(errors)):.3f}")


def demo(here, level):
    frequency = 1 / osc_period(here / "demo.dat", level)
    print(f"freq_mhz = {frequency / 1e6:.5f}")


def supply(here, level):
    nominal = 1 / osc_period(here / "supply_corner.dat", level)
    frequencies = [nominal]
    print(f"freq_mhz_corner = {nominal / 1e6:.5f}")
    for volts in ("1.62", "1.98"):
        frequencies.append(1 / osc_period(here / f"supply_{volts}.dat", float(volts) / 2))
        print(f"freq_mhz_{volts.replace('.', 'v')} = {frequencies[-1] / 1e6:.5f}")
    print(f"shift_pct = {100 * (max(frequencies) - min(frequencies)) / nominal:.4f}")


def startup(here, level):
    final = osc_period(here / "startup_final.dat", level)
    errors = []
    for case in ("zero", "high"):
        times, values = read_columns(here / f"startup_{case}.dat", 1)
        period = period_after(rising_edges(times, values, level), 15e-6)
        errors.append(error_pct(period, final))
        print(f"period_error_pct_{case} = {errors[-1]:.3f}")
    print(f"final_period_ns = {final * 1e9:.3f}")
    print(f"period_error_pct = {abs(worst(errors)):.3f}")
    times, current = read_columns(here / "startup_bias.dat", 1)
    print(f"bias_settle_us = {settle_time(times, current, 0.02) * 1e6:.3f}")


def handover(here, level):
    times, values = read_columns(here / "handover.dat", 1)
    edges = [edge for edge in rising_edges(times, values, level) if edge > HANDOVER_US * 1e-6]
    final = settled_period(edges, skip=0, least=8, tolerance=SETTLED, last=8)
    spans = periods(edges)
    settled = settle_time(edges[1:], spans, HANDOVER_BAND, final=final)
    print(f"final_freq_mhz = {1e-6 / final:.5f}")
    print(f"settle_us = {settled * 1e6 - HANDOVER_US:.3f}")


BENCHES = {"demo": demo, "handover": handover, "whole": whole, "supply": supply, "startup": startup}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: oscillation.py {'|'.join(BENCHES)}")
    try:
        BENCHES[sys.argv[1]](folder(), supply_volts() / 2)
    except MeasureError as error:
        sys.exit(f"oscillation.py {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
