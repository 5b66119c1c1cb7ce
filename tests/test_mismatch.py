import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch  # noqa: E402

CONFIG = """
[[spec]]
name = "cal_frequency"
figure = "trim.cal_error_pct"
max = 2

[[spec]]
name = "linearity"
figure = "trim.linearity_error_pct"
max = 5
"""

GOOD = ("step code 16: 352 ticks\ncode = 17\nsearch_err = 0\ncal_error_pct = 0.281\nlin_err_pct_r0_lo = -0.902\n"
        "lin_err_pct_r2_hi = 1.342\nlinearity_error_pct = 1.342\n")
OVER = "code = 15\nsearch_err = 0\ncal_error_pct = 2.060\nlinearity_error_pct = 1.100\n"


def write_sample(root, corner, sample, text, seed=None):
    folder = root / "runs" / corner / "spec" / "trim" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    if seed is not None:
        (folder / "header.spice").write_text(f".param MC_MM_SWITCH=1\n.option seed={seed}\n")


def arguments(root, least):
    (root / "mismatch.toml").write_text(CONFIG)
    return ["--config", str(root / "mismatch.toml"), "--runs", str(root / "runs"), "--out", str(root / "mismatch.md"),
            "--corners", "tt", "--least", str(least)]


def test_seeds_listed_and_miss_kept(tmp_path):
    write_sample(tmp_path, "tt", 1, GOOD, seed=11)
    write_sample(tmp_path, "tt", 2, OVER)
    assert mismatch.main(arguments(tmp_path, 2)) == 0
    text = (tmp_path / "mismatch.md").read_text()
    assert "| tt | 11 | 17 | 0.281 | 1.342 | range 2 hi (+1.34) | met |" in text
    assert "| tt | 2 | 15 | 2.060 | 1.100 | no value | miss (cal_error_pct over 2) |" in text
    assert "| tt | 2 | 0 | 1 | 2.060 | 1.342 |" in text


def test_worst_in_either_order():
    assert mismatch.worst([0.3, 2.1]) == 2.1
    assert mismatch.worst([2.1, 0.3]) == 2.1
    assert mismatch.worst([None, 0.5]) == 0.5


def test_search_error_is_a_miss():
    sample = {"figures": mismatch.parse_figures(GOOD.replace("search_err = 0", "search_err = 1"))}
    rows = {"cal_error_pct": {"max": 2}, "linearity_error_pct": {"max": 5}}
    assert mismatch.verdict(sample, rows) == "miss (search error flag)"


def test_seed_without_figures_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, GOOD)
    write_sample(tmp_path, "tt", 2, "code = \ntrim: ngspice failed on cal_16.sp, see cal_16.log\n")
    assert mismatch.main(arguments(tmp_path, 2)) == 1
    assert "| tt | 2 | no value | no value | no value | no value | miss (no code, cal_error_pct, linearity_error_pct; " \
        "trim: ngspice failed on cal_16.sp, see cal_16.log) |" in (tmp_path / "mismatch.md").read_text()


def test_seed_that_did_not_finish_is_listed_apart_and_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, GOOD)
    write_sample(tmp_path, "tt", 2, OVER)
    write_sample(tmp_path, "tt", 3, "")
    assert mismatch.main(arguments(tmp_path, 3)) == 1
    text = (tmp_path / "mismatch.md").read_text()
    assert "| tt | 3 | no value | no value | no value | no value | no figure (the run did not finish) |" in text
    assert "| tt | 3 | 1 | 1 | 2.060 | 1.342 |" in text


def test_too_few_seeds_fail(tmp_path):
    write_sample(tmp_path, "tt", 1, GOOD)
    assert mismatch.main(arguments(tmp_path, 8)) == 1


def test_config_without_limits_fails(tmp_path):
    (tmp_path / "mismatch.toml").write_text("kind = \"models\"\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.main(["--config", str(tmp_path / "mismatch.toml"), "--runs", str(tmp_path), "--out",
                       str(tmp_path / "out.md")])


def test_worst_point_takes_the_largest_error_of_either_sign_in_either_order():
    assert mismatch.worst_point({"lin_err_pct_r0_hi": -7.5, "lin_err_pct_r3_lo": 2.0}) == "range 0 hi (-7.50)"
    assert mismatch.worst_point({"lin_err_pct_r3_lo": 2.0, "lin_err_pct_r0_hi": -7.5}) == "range 0 hi (-7.50)"
    assert mismatch.worst_point({"lin_err_pct_r1_mid": 0.4, "lin_err_pct_r2_lo": -0.3}) == "range 1 mid (+0.40)"
    assert mismatch.worst_point({"linearity_error_pct": 3.0}) == "no value"
