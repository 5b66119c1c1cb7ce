import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_table  # noqa: E402


def write_logs(tmp_path, model_error=0.5, trim_error=0.2, corner="tt", trim_corner=None, drop=None, extra=""):
    model_lines, trim_lines = ["model_cal_freq_mhz = 4.51167"], ["cal_freq_mhz = 4.52000"]
    for prefix, range_, label, _ in model_table.points():
        name = f"{prefix}_err_pct_r{range_}_{label}"
        model_lines += [f"model_{prefix}_mhz_r{range_}_{label} = 1.00000", f"model_{name} = {model_error:.3f}"]
        if name != drop:
            trim_lines.append(f"{name} = {trim_error:.3f}")
    paths = []
    for bench, lines, folder in (("model", model_lines, corner), ("trim", trim_lines, trim_corner or corner)):
        path = tmp_path / bench / folder / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text("\n".join(lines) + "\n" + extra)
        paths.append(path)
    return paths


def test_every_point_gets_a_row_with_its_difference(tmp_path):
    text = model_table.table(*write_logs(tmp_path))
    rows = [line for line in text.splitlines() if line.startswith("| range")]
    assert len(rows) == 20
    assert "| range 0 lo | 1 kOhm | 0.500 | 0.200 | +0.300 |" in rows
    assert "| range 3 bottom | 12.5 MOhm | 0.500 | 0.200 | +0.300 |" in rows
    assert text.startswith("Corner tt.")


def test_difference_keeps_its_sign_in_both_orders(tmp_path):
    text = model_table.table(*write_logs(tmp_path, model_error=-0.4, trim_error=0.6))
    assert "| range 2 mid | 316.2 kOhm | -0.400 | 0.600 | -1.000 |" in text


def test_point_missing_from_the_trim_log_fails(tmp_path):
    with pytest.raises(model_table.TableError, match="band_err_pct_r1_top"):
        model_table.table(*write_logs(tmp_path, drop="band_err_pct_r1_top"))


def test_logs_of_different_corners_fail(tmp_path):
    with pytest.raises(model_table.TableError, match="different corners"):
        model_table.table(*write_logs(tmp_path, trim_corner="ss_cold"))


@pytest.mark.parametrize("extra", ["lin_err_pct_r0_lo = 0.1x\n", "lin_err_pct_r0_lo = nan\n",
                                   "lin_err_pct_r0_lo = 0.3\n"])
def test_garbled_or_repeated_value_fails(tmp_path, extra):
    with pytest.raises(model_table.TableError):
        model_table.table(*write_logs(tmp_path, extra=extra))


def test_missing_log_stops_the_script(tmp_path):
    model_log, _ = write_logs(tmp_path)
    with pytest.raises(SystemExit, match="missing"):
        model_table.main([str(model_log), str(tmp_path / "trim/tt/none.log")])


def test_table_is_written_to_the_named_file(tmp_path):
    model_log, trim_log = write_logs(tmp_path)
    out = tmp_path / "table.md"
    model_table.main([str(model_log), str(trim_log), "--out", str(out)])
    assert out.read_text().count("| range") == 20
