import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY / "layout"))

import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=3u l=0.13u pre_layout=0
X2 A VSS B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 A B cap_cmim l=4u w=4u
C0 A B 1.5e-15
.ends cell
"""


def devices(lines):
    return {words[0]: words for words in (line.split() for line in lines) if words and words[0].startswith("X")}


def test_parallel_fingers_become_one_device_with_oriented_areas():
    lines, count = merge_fingers.merge(merge_fingers.join_continuations(EXTRACTED))
    found = devices(lines)
    assert count == 3
    assert set(found) == {"X0", "X2", "X3", "X4"}
    # X1 runs from B to A, so its source area joins X0's drain side
    assert found["X0"][1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    fields = dict(word.split("=") for word in found["X0"][6:])
    assert (fields["w"], fields["l"], fields["ng"]) == ("5u", "0.13u", "2")
    assert (fields["ad"], fields["as"], fields["pd"], fields["ps"]) == ("6p", "5p", "14u", "14u")
    assert fields["pre_layout"] == "0"


def test_other_gate_or_length_stays_apart_and_capacitors_stay():
    lines, _ = merge_fingers.merge(merge_fingers.join_continuations(EXTRACTED))
    found = devices(lines)
    assert dict(word.split("=") for word in found["X2"][6:])["ng"] == "1"
    assert dict(word.split("=") for word in found["X3"][6:])["l"] == "0.5u"
    assert found["X4"] == ["X4", "A", "B", "cap_cmim", "l=4u", "w=4u"]
    assert "C0 A B 1.5e-15" in lines


def test_device_without_width_fails():
    with pytest.raises(SystemExit):
        merge_fingers.merge(["X0 A G B VSS sg13_lv_nmos l=0.13u"])
