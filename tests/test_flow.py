import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run as flow  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 34.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def test_slacks_of_one_corner():
    text = "[INFO ODB-0227] LEF file: sky130hd\nsetup_slack 10.364896789778932\nhold_slack 0.0656\n"
    assert flow.slacks(text) == (pytest.approx(10.3649, abs=1e-4), pytest.approx(0.0656))


def test_negative_slack_is_read():
    assert flow.slacks("setup_slack -0.25\nhold_slack -1e-3\n") == (-0.25, -0.001)


@pytest.mark.parametrize("text", [
    "setup_slack 1.2\n",
    "hold_slack 0.3\n",
    "",
    "setup_slack 1.2\nhold_slack\n",
    "setup_slack 1.2\nhold_slack 0.3ns\n",
    "setup_slack abc\nhold_slack 0.3\n",
    "setup_slack nan\nhold_slack 0.3\n",
    "setup_slack 1.2\nhold_slack inf\n",
    "setup_slack 1.2\nsetup_slack 1.1\nhold_slack 0.3\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_untimed_design_fails():
    with pytest.raises(flow.FlowError, match="no timed path"):
        flow.slacks("setup_slack 1e+30\nhold_slack 0.3\n")


def test_worst_corner_in_either_order():
    assert flow.worst({"slow": 0.2, "fast": 0.1}) == ("fast", 0.1)
    assert flow.worst({"slow": 0.1, "fast": 0.2}) == ("slow", 0.1)
    assert flow.worst({"slow": -0.3, "fast": 0.2}) == ("slow", -0.3)
    assert flow.worst({"slow": 0.2, "fast": -0.3}) == ("fast", -0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_last_violation_count_is_taken():
    assert flow.route_violations(ROUTE_LOG.format(last=0)) == 0
    assert flow.route_violations(ROUTE_LOG.format(last=52)) == 52


@pytest.mark.parametrize("text", ["", "[INFO DRT-0198] Complete detail routing.\n",
                                  "[INFO DRT-0199]   Number of violations = many.\n"])
def test_route_log_without_count_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_results_dir():
    text = "make: Entering directory\nRESULTS_DIR: /build/flow/results/sky130hd/dialrange_cal/base\n"
    assert flow.results_dir(text) == Path("/build/flow/results/sky130hd/dialrange_cal/base")
    with pytest.raises(flow.FlowError):
        flow.results_dir("RESULTS_DIR: \n")


def test_failed_command_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exited"):
        flow.run(["false"], tmp_path / "false.log", 10)


def test_hung_command_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="timed out"):
        flow.run(["sleep", "30"], tmp_path / "sleep.log", 0.5)


def stage_logs(folder, names):
    """Stage logs written in the order given, a second apart."""
    for age, name in enumerate(reversed(names)):
        path = folder / "sky130hd" / f"{name}.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        os.utime(path, (1_000_000 - age, 1_000_000 - age))


def test_last_stage_is_the_newest_log(tmp_path):
    stage_logs(tmp_path / "a", ["5_1_grt", "5_2_route"])
    assert flow.last_stage(tmp_path / "a") == "5_2_route"
    stage_logs(tmp_path / "b", ["5_2_route", "5_1_grt"])
    assert flow.last_stage(tmp_path / "b") == "5_1_grt"
    assert flow.last_stage(tmp_path / "missing") == "none"


def test_hung_flow_names_its_stage(tmp_path):
    stage_logs(tmp_path / "logs", ["4_1_cts", "5_2_route"])
    with pytest.raises(flow.FlowError, match=r"timed out after 0.5 s in stage 5_2_route"):
        flow.run(["sleep", "30"], tmp_path / "sleep.log", 0.5, stages=tmp_path / "logs")
