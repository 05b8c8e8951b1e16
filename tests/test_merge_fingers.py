"""Known answers of the finger merging of the drawn core's netlist."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers" / "pair.spice"


def devices(lines):
    out = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("XM"):
            out[tuple(words[1:6])] = {k: v for k, v in (w.split("=") for w in words[6:])}
    return out


def test_fingers_each_way_round_sum_their_junctions_by_terminal():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    pmos = merged[("d", "g", "s", "b", "sg13_lv_pmos")]
    assert int(pmos["ng"]) == 3
    assert float(pmos["w"]) == pytest.approx(12e-6)
    assert float(pmos["ad"]) == pytest.approx(1.5e-12)
    assert float(pmos["as"]) == pytest.approx(2.2e-12)
    assert float(pmos["pd"]) == pytest.approx(9e-6)
    assert float(pmos["ps"]) == pytest.approx(13e-6)


def test_other_devices_and_capacitors_are_kept():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    merged = devices(lines)
    assert merged[("d", "s", "s", "b", "sg13_lv_nmos")]["rfmode"] == "1"
    assert "Cw0 d g 1.5e-16" in lines
    assert lines[-1] == ".ends pair"


def test_a_finger_with_ng_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 d g s b sg13_lv_nmos w=4u l=0.13u ng=2"])
