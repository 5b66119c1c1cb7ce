import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402


def fake_simulate(failing, methods=None):
    def simulate(folder, name, range_, code, calon, ohms, hertz, method="trap"):
        if methods is not None:
            methods[name] = method
        if name == failing:
            raise MeasureError("the period drifts by 13.957% between the halves of the reading")
        return 1 / (hertz * 1.01)
    return simulate


def test_band_miss_is_listed_not_fatal(monkeypatch, capsys):
    monkeypatch.setattr(trim, "simulate", fake_simulate("band_r3_bottom"))
    trim.band_ends(Path("."), 26, 4.5e6)
    printed = capsys.readouterr().out
    assert "band point band_r3_bottom missed: the period drifts" in printed
    assert "band_misses = 1" in printed
    assert "band_error_pct" not in printed
    assert "band_err_pct_r3_top = 1.000" in printed


def test_band_without_misses_prints_its_worst(monkeypatch, capsys):
    monkeypatch.setattr(trim, "simulate", fake_simulate(None))
    trim.band_ends(Path("."), 26, 4.5e6)
    printed = capsys.readouterr().out
    assert "band_misses = 0" in printed and "band_error_pct = 1.000" in printed


def test_linearity_point_that_fails_still_stops_the_bench(monkeypatch):
    monkeypatch.setattr(trim, "simulate", fake_simulate("lin_r1_hi"))
    with pytest.raises(MeasureError):
        trim.readings(Path("."), 26, 4.5e6, trim.POINTS, "lin")


def test_band_ends_run_under_gear_and_linearity_under_trap(monkeypatch):
    methods = {}
    monkeypatch.setattr(trim, "simulate", fake_simulate(None, methods))
    trim.band_ends(Path("."), 26, 4.5e6)
    trim.readings(Path("."), 26, 4.5e6, trim.POINTS, "lin")
    assert {methods[name] for name in methods if name.startswith("band")} == {"gear"}
    assert {methods[name] for name in methods if name.startswith("lin")} == {"trap"}
