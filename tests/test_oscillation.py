import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import oscillation  # noqa: E402


def write_wave(path, period, count, high=1.8, step=None):
    step = step or period / 4000
    lines = []
    for index in range(int(count * period / step)):
        time = index * step
        phase = (time % period) / period
        level = high if 0.25 <= phase < 0.55 else 0.0
        lines.append(f" {time:.12e} {level:.6e}")
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines())}


def test_whole_picks_worst_range(tmp_path, capsys):
    for number, scale in enumerate([1.0, 1.1, 0.95, 1.02]):
        write_wave(tmp_path / f"whole_range{number}.dat", 1 / (oscillation.MID_DECADE_HZ * scale), 12)
    oscillation.whole(tmp_path, 0.9)
    out = figures(capsys)
    assert out["error_pct_r1"] == pytest.approx(10.0, abs=0.05)
    assert out["error_pct_r2"] == pytest.approx(-5.0, abs=0.05)
    assert out["error_pct"] == pytest.approx(10.0, abs=0.05)


def test_supply_shift_against_the_corner(tmp_path, capsys):
    write_wave(tmp_path / "supply_corner.dat", 1 / 1.0e6, 12)
    write_wave(tmp_path / "supply_1.62.dat", 1 / 0.99e6, 12, high=1.62)
    write_wave(tmp_path / "supply_1.98.dat", 1 / 1.02e6, 12, high=1.98)
    oscillation.supply(tmp_path, 0.9)
    assert figures(capsys)["shift_pct"] == pytest.approx(3.0, abs=0.02)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        oscillation.whole(tmp_path, 0.9)
