import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import bench_cost  # noqa: E402
from measure import MeasureError, transient_cost  # noqa: E402

DECK_LOG = """No. of Data Rows : 6780
steps_r0 = 6780
Transient timepoints = 6864

Transient analysis time = 17.0079

steps_r1 = 1200
Transient timepoints = 1250

Transient analysis time = 3.5
"""


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_a_deck_log_sums_its_transients():
    steps, seconds = transient_cost(DECK_LOG)
    assert steps == 8114
    assert seconds == pytest.approx(20.5079)


@pytest.mark.parametrize("text", [
    "",
    "Transient timepoints = 6864\n",
    "Transient analysis time = 17.0\n",
    "Transient timepoints = many\nTransient analysis time = 17.0\n",
    "Transient timepoints = 6864\nTransient analysis time = nan\n",
    "Transient timepoints = 0\nTransient analysis time = 1.0\n",
])
def test_a_deck_log_without_a_whole_cost_fails(text):
    with pytest.raises(MeasureError):
        transient_cost(text)


def test_the_table_holds_each_bench_and_corner(tmp_path):
    write(tmp_path / "whole" / "tt", "run.log", DECK_LOG)
    write(tmp_path / "whole" / "ff_hot", "run.log", "Transient timepoints = 100\nTransient analysis time = 0.4\n")
    write(tmp_path / "trim" / "tt", "command.log", "steps_search = 5\nsteps = 81000\ncpu_s = 1234.56\n")
    found = bench_cost.costs(tmp_path, ["whole", "trim"], ["tt", "ss_cold", "ff_hot"])
    assert found == {("whole", "tt"): (8114, pytest.approx(20.5079)), ("whole", "ff_hot"): (100, 0.4),
                     ("trim", "tt"): (81000, 1234.56)}
    text = bench_cost.table(found, ["whole", "trim"], ["tt", "ss_cold", "ff_hot"])
    assert "| whole | 8,114 | 21 |  |  | 100 | 0 |" in text
    assert "| trim | 81,000 | 1,235 |  |  |  |  |" in text
    assert "89,214 time steps and 1,255 CPU seconds" in text


def test_a_command_log_without_its_totals_fails(tmp_path):
    write(tmp_path / "trim" / "tt", "command.log", "steps_search = 5\ncpu_s_search = 4.0\nsteps = 5\n")
    with pytest.raises(MeasureError, match="cpu_s"):
        bench_cost.costs(tmp_path, ["trim"], ["tt"])


def test_a_garbled_total_fails(tmp_path):
    write(tmp_path / "trim" / "tt", "command.log", "steps = 5x\ncpu_s = 4.0\n")
    with pytest.raises(MeasureError, match="not a number"):
        bench_cost.costs(tmp_path, ["trim"], ["tt"])


def test_a_run_folder_without_a_log_fails(tmp_path):
    (tmp_path / "whole" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="neither"):
        bench_cost.costs(tmp_path, ["whole"], ["tt"])


def test_a_bench_that_never_ran_fails(tmp_path):
    write(tmp_path / "whole" / "tt", "run.log", DECK_LOG)
    with pytest.raises(MeasureError, match="none of the corners"):
        bench_cost.costs(tmp_path, ["whole", "supply"], ["tt"])


def test_the_command_exits_non_zero_on_a_bad_folder(tmp_path):
    write(tmp_path / "whole" / "tt", "run.log", "steps_r0 = 6780\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools/bench_cost.py"), str(tmp_path), "--benches", "whole"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "0 step counts" in done.stderr
