import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
from measure import MeasureError  # noqa: E402

# a search that ends at code 0 and counts it again, as the bench printed it
BOTTOM = """case target_at_0
begin
step 16 287
step 8 319
step 4 335
step 2 344
step 1 347
step 0 351
result 0 0
"""


def test_summary_known_answer():
    assert logic.summary("checks = 800\nfailures = 3\n", "failures") == 3
    assert logic.summary("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "checks = 800\n", "failures = three\n", "failures = -1\n", "failures = 2.5\n",
                                  "failures = 1\nfailures = 1\n", "failures =\n"])
def test_summary_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        logic.summary(text, "failures")


def test_searches_parsed():
    (steps, code, err), = logic.searches(BOTTOM)
    assert steps[0] == (16, 287) and steps[-1] == (0, 351) and len(steps) == 6
    assert code == 0 and err is False


def test_search_cut_by_reset_is_dropped():
    text = "begin\nstep 16 373\nstep 24 331\nbegin\n" + BOTTOM.split("begin\n", 1)[1]
    (steps, code, _), = logic.searches(text)
    assert steps[0] == (16, 287) and code == 0


def test_timeout_step_parsed():
    (steps, code, err), = logic.searches("begin\nstep 16 timeout\nresult 31 1\n")
    assert steps == [(16, None)] and code == 31 and err is True


@pytest.mark.parametrize("text", ["step 16 287\n", "begin\nstep 16\n", "begin\nstep 16 2x7\n", "begin\nstep -1 287\n",
                                  "begin\nresult 3 x\n", "begin\nresult 3\n", "begin\nstep 16 287 1\n"])
def test_searches_garbled(text):
    with pytest.raises(MeasureError):
        logic.searches(text)


def test_agreement_with_search():
    (steps, code, err), = logic.searches(BOTTOM)
    assert logic.disagreements(steps, code, err) == []


def test_end_result_disagrees():
    (steps, _, _), = logic.searches(BOTTOM)
    assert logic.disagreements(steps, 1, False)
    assert logic.disagreements(steps, 0, True)


def test_count_at_compare_point_keeps_the_bit():
    # 352 at code 14 keeps the bit, so search() tries 15 next, not 13
    kept = [(16, 349), (8, 393), (12, 373), (14, 352), (15, 348)]
    assert logic.disagreements(kept, 14, False) == []
    rejected = [(16, 349), (8, 393), (12, 373), (14, 352), (13, 356)]
    problems = logic.disagreements(rejected, 14, False)
    assert len(problems) == 1 and "code 15 where the logic counted 13" in problems[0]


def test_step_count_differs():
    (steps, code, err), = logic.searches(BOTTOM)
    assert logic.disagreements(steps[:-1], code, err)
    assert logic.disagreements(steps + [(0, 351)], code, err)


def test_every_step_timed_out():
    steps = [(16, None), (24, None), (28, None), (30, None), (31, None)]
    assert logic.disagreements(steps, 31, True) == []
    assert logic.disagreements(steps, 31, False)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError):
        logic.compile_and_run(tmp_path, "bench", logic.BENCH)


def test_missing_kit_model_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic.kit_models(tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"failures = 0\") end\n")
    with pytest.raises(MeasureError):
        logic.compile_and_run(tmp_path, "broken", [broken])


def test_crash_fails(tmp_path):
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module fatal; initial begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(MeasureError):
        logic.compile_and_run(tmp_path, "fatal", [fatal])
