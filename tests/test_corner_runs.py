import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from corner_runs import corner_runs  # noqa: E402


def test_corner_and_path_in_order():
    assert corner_runs(["tt=a/b=c.log", "ss_cold=x.log"]) == [("tt", "a/b=c.log"), ("ss_cold", "x.log")]
    assert corner_runs(["ss_cold=x.log", "tt=a.log"]) == [("ss_cold", "x.log"), ("tt", "a.log")]


@pytest.mark.parametrize("value", ["tt", "tt=", "=x.log"])
def test_other_forms_stop(value):
    with pytest.raises(SystemExit, match="not CORNER=PATH"):
        corner_runs([value])
