import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402


def fake_simulate(failing):
    def simulate(folder, name, range_, code, calon, ohms, hertz):
        if name == failing:
            raise MeasureError("the period drifts by 13.957% between the halves of the reading")
        return 1 / (hertz * 1.01)
    return simulate


def test_band_miss_is_listed_not_fatal(monkeypatch, capsys):
    monkeypatch.setattr(trim, "simulate", fake_simulate("band_r3_bottom"))
    trim.band_ends(*trim.readings(Path("."), 26, 4.5e6, [("band", trim.BAND_ENDS, True)])["band"])
    printed = capsys.readouterr().out
    assert "band point band_r3_bottom missed: the period drifts" in printed
    assert "band_misses = 1" in printed
    assert "band_error_pct" not in printed
    assert "band_err_pct_r3_top = 1.000" in printed


def test_band_without_misses_prints_its_worst(monkeypatch, capsys):
    monkeypatch.setattr(trim, "simulate", fake_simulate(None))
    trim.band_ends(*trim.readings(Path("."), 26, 4.5e6, [("band", trim.BAND_ENDS, True)])["band"])
    printed = capsys.readouterr().out
    assert "band_misses = 0" in printed and "band_error_pct = 1.000" in printed


def test_linearity_point_that_fails_still_stops_the_bench(monkeypatch):
    monkeypatch.setattr(trim, "simulate", fake_simulate("lin_r1_hi"))
    with pytest.raises(MeasureError):
        trim.readings(Path("."), 26, 4.5e6, [("lin", trim.POINTS, False), ("band", trim.BAND_ENDS, True)])


def test_one_pool_starts_the_costliest_point_and_keeps_the_sets_apart(monkeypatch, capsys):
    started = []

    def simulate(folder, name, range_, code, calon, ohms, hertz):
        started.append(name)
        return 1 / (hertz * (1.02 if name.startswith("band") else 1.01))

    monkeypatch.setattr(trim, "simulate", simulate)
    monkeypatch.setattr(trim, "WORKERS", 1)
    found = trim.readings(Path("."), 26, 4.5e6, [("lin", trim.POINTS, False), ("band", trim.BAND_ENDS, True)])
    # range 3 at 12.5 and 10 R0 (0.4 and 0.5 MHz with the longest settling) are the longest runs,
    # a mid-decade point the shortest
    assert started[:2] == ["band_r3_bottom", "lin_r3_hi"] and started[-1] in ("lin_r0_mid", "lin_r1_mid", "lin_r2_mid")
    assert len(found["lin"]) == 12 and found["band"][1] == [] and len(found["band"][0]) == 8
    assert all(abs(value - 1.0) < 1e-9 for value in found["lin"])
    assert all(abs(value - 2.0) < 1e-9 for value in found["band"][0])
    assert "lin_err_pct_r0_lo = 1.000" in capsys.readouterr().out


def test_points_step_at_a_200th_of_the_period_up_to_3_ns_with_a_tight_trtol(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(trim.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 1})())
    decks = {}
    for name, hertz in (("slow", 0.5e6), ("fast", 4.5e6)):
        with pytest.raises(MeasureError):
            trim.simulate(tmp_path, name, 2, 16, 0, 1e6, hertz)
        decks[name] = (tmp_path / f"{name}.sp").read_text()
    assert ".option reltol=0.0001 trtol=1\n" in decks["slow"] and "\ntran 3.000e-09 " in decks["slow"]
    assert ".option reltol=0.0001 trtol=1\n" in decks["fast"] and "\ntran 1.111e-09 " in decks["fast"]


def test_the_bench_run_as_a_command_fails_without_its_environment():
    done = subprocess.run([sys.executable, str(Path(trim.__file__))], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_the_cost_lines_give_each_run_and_the_totals(capsys):
    trim.print_costs({"search": (80000, 300.0), "cal_19": (5417, 12.5), "lin_r0_lo": (3000, 7.25)})
    printed = capsys.readouterr().out
    assert "steps_cal_19 = 5417\n" in printed and "cpu_s_lin_r0_lo = 7.25\n" in printed
    assert "runs = 3\nsteps = 88417\ncpu_s = 319.75\n" in printed


def fake_ngspice(log_text, periods=12, period=200e-9):
    """subprocess.run stand-in that writes the log and a square wave on osc, as ngspice would."""
    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        name = Path(command[-1]).stem
        rows = []
        for index in range(periods * 20):
            time = index * period / 20
            rows.append(f"{time:.6e} {1.8 if (index % 20) < 10 else 0.0:.3f}")
        (Path(cwd) / f"{name}.dat").write_text("\n".join(rows) + "\n")
        return type("Done", (), {"returncode": 0})()
    return run


@pytest.fixture
def point_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(trim, "COSTS", {})


def test_a_point_records_the_steps_and_cpu_of_its_log(monkeypatch, tmp_path, point_environment):
    log = "Transient timepoints = 5419\n\nTransient analysis time = 18.49\n"
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice(log))
    period = trim.simulate(tmp_path, "cal_19", 2, 19, 1, 110e3, 5e6)
    assert period == pytest.approx(200e-9, rel=1e-6)
    assert trim.COSTS == {"cal_19": (5419, 18.49)}


def test_a_point_whose_log_lacks_its_cost_fails(monkeypatch, tmp_path, point_environment):
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice("No. of Data Rows : 5419\n"))
    with pytest.raises(MeasureError, match="0 step counts"):
        trim.simulate(tmp_path, "cal_19", 2, 19, 1, 110e3, 5e6)
