"""The pair's NWell junction beside the core, in both places that wire the oscillator."""

import re

import pytest

from benches import amploop
from benches.blocks import oscillator
from layout import merge_fingers

ROOT = oscillator.ROOT
# the drawn NWell of each side's pair (layout/vco_core.py), tied to the source x
WELL_AREA_UM2 = 640.8
WELL_PERIMETER_UM = 104.2


def junctions(lines, ground):
    found = {}
    for words in lines:
        if "ddnwpsub" not in [word.lower() for word in words]:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        assert nets[-1].lower() == "ddnwpsub" and len(nets) == 3, words
        assert nets[1] == ground, words
        assert sorted(values) == ["ab", "pb"], words
        found[nets[0].lower()] = (merge_fingers.number(values["ab"]) * 1e12, merge_fingers.number(values["pb"]) * 1e6)
    return found


def check(found, core):
    assert sorted(found) == [f"{core}.x_n", f"{core}.x_p"]
    for area, perimeter in found.values():
        assert area == pytest.approx(WELL_AREA_UM2, rel=1e-9, abs=0)
        assert perimeter == pytest.approx(WELL_PERIMETER_UM, rel=1e-9, abs=0)


def core_instance(lines):
    cores = [words[0].lower() for words in lines if words[0][0] in "xX" and words[-1].lower() == "vco_core"]
    assert len(cores) == 1, cores
    return cores[0]


def test_the_oscillator_carries_both_junctions_as_drawn():
    _, lines = oscillator.subcircuit(ROOT / "circuits" / "vco.spice", "vco")
    check(junctions(lines, "vss"), core_instance(lines))


def test_the_hand_wired_oscillator_carries_them_too():
    lines = [line.split() for line in amploop.leaves("vbias").splitlines() if line.strip()]
    check(junctions(lines, "0"), core_instance(lines))


def test_the_junctions_reach_nets_of_the_core():
    # ngspice makes a new net of a name that reaches nothing, so the junction would float unnoticed
    _, lines = oscillator.subcircuit(ROOT / "circuits" / "vco_core.spice", "vco_core")
    nets = {word.lower() for words in lines for word in words[1:] if "=" not in word}
    assert {"x_p", "x_n"} <= nets


def test_a_junction_left_out_fails():
    _, lines = oscillator.subcircuit(ROOT / "circuits" / "vco.spice", "vco")
    with pytest.raises(AssertionError):
        check(junctions([words for words in lines if words[0] != "XDWN"], "vss"), "xcore")


def test_a_wrong_area_fails():
    _, lines = oscillator.subcircuit(ROOT / "circuits" / "vco.spice", "vco")
    lines = [[re.sub(r"^ab=.*", "ab=64.08p", word) for word in words] for words in lines]
    with pytest.raises(AssertionError):
        check(junctions(lines, "vss"), "xcore")
