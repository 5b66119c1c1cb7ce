import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

FINGER = "sky130_fd_pr__pfet_01v8 ad=6.8 pd=40.68 as=6.8 ps=40.68 w=20 l=0.5"


def cell(*lines):
    return "\n".join([".subckt mirror vdd a b g", *lines, ".ends"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    text, before, after = merge_fingers.merge(cell(f"X0 a g vdd vdd {FINGER}", f"X1 vdd g a vdd {FINGER}",
                                                   f"X2 a g vdd vdd {FINGER}"), "mirror")
    [device] = devices(text)
    assert (before, after) == (3, 1)
    assert "w=20" in device and "m=3" in device and "mult=3" in device and "l=0.5" in device
    assert "ad=6.8" in device and "pd=40.68" in device


def test_other_gate_stays_apart_and_dummies_go():
    text, before, after = merge_fingers.merge(cell(f"X0 a g vdd vdd {FINGER}", f"X1 b g vdd vdd {FINGER}",
                                                   f"X2 vdd vdd vdd vdd {FINGER}"), "mirror")
    assert (before, after) == (3, 2)
    assert sorted(device[1] for device in devices(text)) == ["a", "b"]


def test_unequal_fingers_share_their_diffusion():
    edge = "sky130_fd_pr__pfet_01v8 ad=10 pd=50 as=10 ps=50 w=20 l=0.5"
    text, _, after = merge_fingers.merge(cell(f"X0 a g vdd vdd {FINGER}", f"X1 a g vdd vdd {edge}"), "mirror")
    [device] = devices(text)
    assert after == 1 and "m=2" in device and "ad=8.4" in device and "ps=45.34" in device


def test_capacitors_between_one_pair_are_summed():
    text, _, _ = merge_fingers.merge(cell("Cw0 a b 1e-15", "Cw1 b a 2e-15", "Cw2 a vdd 5e-16"), "mirror")
    capacitors = sorted(line.split()[1:] for line in text.splitlines() if line.startswith("Cw"))
    assert capacitors == [["a", "b", "3e-15"], ["a", "vdd", "5e-16"]]


def test_floating_net_becomes_capacitors_between_its_neighbours():
    text, _, _ = merge_fingers.merge(cell(f"X0 a g vdd vdd {FINGER}", "Cw0 island a 2e-15",
                                          "Cw1 island vdd 6e-15", "Cw2 island2 a 1e-15"), "mirror")
    capacitors = [line.split()[1:] for line in text.splitlines() if line.startswith("Cw")]
    assert capacitors == [["a", "vdd", "1.5e-15"]]


def test_other_cells_are_left_alone():
    other = ".subckt buffer x y\nX0 x y vss vss sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n"
    text, _, _ = merge_fingers.merge(other + cell(f"X0 a g vdd vdd {FINGER}"), "mirror")
    assert "w=650000u" in text


@pytest.mark.parametrize("broken", [f"X0 a g vdd {FINGER}", "X0 a g vdd vdd model w=20 l=0.5",
                                    "X0 a g vdd vdd model w=twenty l=0.5 ad=1 as=1 pd=1 ps=1", "Cw0 a b"])
def test_garbled_lines_fail(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(cell(broken), "mirror")


def test_missing_cell_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(cell(f"X0 a g vdd vdd {FINGER}"), "timer")


# merge check

def merged_pair(*lines):
    extracted = cell(*lines)
    return extracted, merge_fingers.merge(extracted, "mirror")[0]


def test_merge_keeps_every_device_class():
    extracted, merged = merged_pair(f"X0 a g vdd vdd {FINGER}", f"X1 vdd g a vdd {FINGER}", f"X2 b g vdd vdd {FINGER}",
                                    f"X3 vdd vdd vdd vdd {FINGER}")
    assert merge_fingers.differences(extracted, merged, "mirror") == []
    assert merge_fingers.device_totals(extracted, "mirror") == (
        {("sky130_fd_pr__pfet_01v8", 0.5, "g", "vdd", ("a", "vdd")): 40.0,
         ("sky130_fd_pr__pfet_01v8", 0.5, "g", "vdd", ("b", "vdd")): 20.0}, 1)


def test_dropped_finger_fails():
    extracted, merged = merged_pair(f"X0 a g vdd vdd {FINGER}", f"X1 a g vdd vdd {FINGER}", f"X2 a g vdd vdd {FINGER}")
    broken = merged.replace("m=3 mult=3", "m=2 mult=2")
    assert broken != merged
    [found] = merge_fingers.differences(extracted, broken, "mirror")
    assert "60 in the extraction, 40 merged" in found


def test_finger_on_other_terminals_fails():
    extracted, merged = merged_pair(f"X0 a g vdd vdd {FINGER}", f"X1 b g vdd vdd {FINGER}")
    broken = merged.replace("X1 b g vdd", "X1 b a vdd")
    assert broken != merged
    assert len(merge_fingers.differences(extracted, broken, "mirror")) == 2


def test_extra_device_and_other_length_fail():
    extracted, merged = merged_pair(f"X0 a g vdd vdd {FINGER}")
    assert merge_fingers.differences(extracted, merged + cell(f"X9 a g vdd vdd {FINGER}"), "mirror")
    assert merge_fingers.differences(extracted, merged.replace("l=0.5", "l=1"), "mirror")


def test_kept_shorted_dummy_and_unequal_mult_fail():
    extracted, merged = merged_pair(f"X0 a g vdd vdd {FINGER}")
    assert merge_fingers.differences(extracted, merged.replace(".ends", f"X9 vdd vdd vdd vdd {FINGER}\n.ends"),
                                     "mirror") == ["1 shorted devices were kept"]
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.differences(extracted, merged.replace("mult=1", "mult=2"), "mirror")


def test_check_of_missing_cell_or_garbled_device_fails():
    extracted, merged = merged_pair(f"X0 a g vdd vdd {FINGER}")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.differences(extracted, merged.replace("mirror", "other"), "mirror")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.differences(extracted, merged.replace("w=20", "w=twenty"), "mirror")
