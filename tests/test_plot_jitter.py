import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_jitter  # noqa: E402

HEADER = "# period jitter\n# range film_ohm frequency_hz jitter_s_rms\n"


def table(tmp_path, lines):
    path = tmp_path / "jitter.txt"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def full(order=1):
    lines = []
    for range_ in range(4):
        points = [(1e3 * 10 ** range_, 4.9e6, 2.7e-10), (1e4 * 10 ** range_, 5.0e5, 2.1e-9)]
        lines += [f"{range_} {ohms:g} {hertz:g} {seconds:g}" for ohms, hertz, seconds in points[::order]]
    return lines


@pytest.mark.parametrize("order", [1, -1])
def test_points_are_read_with_frequencies_rising(tmp_path, order):
    found = plot_jitter.read_table(table(tmp_path, full(order)))
    assert sorted(found) == [0, 1, 2, 3]
    assert found[2] == [(5.0e5, 2.1e-9), (4.9e6, 2.7e-10)]


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        plot_jitter.read_table(tmp_path / "jitter.txt")


@pytest.mark.parametrize("line", ["2 1e5 4.9e6", "2 1e5 4.9e6 abc", "5 1e5 4.9e6 1e-10", "2 1e5 4.9e6 -1e-10",
                                  "2 1e5 4.9e6 1e-10 7"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(SystemExit, match="not a line"):
        plot_jitter.read_table(table(tmp_path, full() + [line]))


def test_range_with_one_point_fails(tmp_path):
    lines = [line for line in full() if not line.startswith("3 1e+07")]
    with pytest.raises(SystemExit, match="range 3"):
        plot_jitter.read_table(table(tmp_path, lines))
