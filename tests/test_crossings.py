import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

CONFIG = """
kind = "models"
kit = "sky130"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.98
temp = 0
res = "high"
cap = "high"

[[bench]]
name = "timer_block"
deck = "benches/blocks/timer.sp"

[[spec]]
name = "loop_delay_fast"
figure = "timer_block.delay_fast_ns"
max = 2
unit = "ns"

[[spec]]
name = "film_psrr"
figure = "timer_block.psrr_db"
min = 52
unit = "dB"
"""


def write_run(root, corner, text):
    folder = root / "runs" / "timer_block" / "spec" / "timer_block" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def setup(tmp_path, hot, cold):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    if hot is not None:
        write_run(tmp_path, "hot", hot)
    if cold is not None:
        write_run(tmp_path, "cold", cold)
    return ["--config", str(tmp_path / "crossings.toml"), "--runs", str(tmp_path / "runs"),
            "--out", str(tmp_path / "crossings.md")]


def test_figures_parsed_and_noise_ignored():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27\ndelay_fast_ns = 1.84\n" \
           "settle_final          =  1.97960e-01\nNo. of Data Rows : 1\nbad = nan\n"
    assert crossings.parse_figures(text) == {"delay_fast_ns": 1.84, "settle_final": 0.19796}


def test_limits_judged_both_ways():
    top = {"max": 2}
    floor = {"min": 52}
    assert crossings.judge(top, 1.9) == "met"
    assert crossings.judge(top, 2.1) == "missed"
    assert crossings.judge(floor, 60) == "met"
    assert crossings.judge(floor, 26) == "missed"
    assert crossings.judge(top, None) == "no value"


def test_worst_in_either_order():
    assert crossings.worst({"max": 2}, [1.5, 3.0]) == 3.0
    assert crossings.worst({"max": 2}, [3.0, 1.5]) == 3.0
    assert crossings.worst({"min": 52}, [70, 40]) == 40
    assert crossings.worst({"min": 52}, [40, 70]) == 40


def test_table_marks_the_miss(tmp_path):
    args = setup(tmp_path, "delay_fast_ns = 1.2\npsrr_db = 61\n", "delay_fast_ns = 4.4\npsrr_db = 58\n")
    assert crossings.main(args) == 0
    text = (tmp_path / "crossings.md").read_text()
    assert "| loop_delay_fast | timer_block.delay_fast_ns | at most 2 ns | 1.2 | 4.4 | 4.4 | missed |" in text
    assert "| film_psrr | timer_block.psrr_db | at least 52 dB | 61 | 58 | 58 | met |" in text
    assert "- loop_delay_fast at cold: 4.4 (at most 2 ns)" in text


def test_missing_run_fails(tmp_path):
    args = setup(tmp_path, "delay_fast_ns = 1.2\npsrr_db = 61\n", None)
    assert crossings.main(args) == 1
    assert "| loop_delay_fast | timer_block.delay_fast_ns | at most 2 ns | 1.2 | no value | 1.2 | no value |" \
        in (tmp_path / "crossings.md").read_text()


def test_garbled_log_fails(tmp_path):
    args = setup(tmp_path, "delay_fast_ns = 1.2\npsrr_db = 61\n", "simulation interrupted\ndelay_fast_ns = \n")
    assert crossings.main(args) == 1


def test_unreadable_config_fails(tmp_path):
    (tmp_path / "crossings.toml").write_text("kind = \n")
    with pytest.raises(crossings.CrossingError):
        crossings.main(["--config", str(tmp_path / "crossings.toml"), "--runs", str(tmp_path),
                        "--out", str(tmp_path / "out.md")])
