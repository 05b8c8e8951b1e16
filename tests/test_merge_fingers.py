"""Known answers of the finger merging of the drawn core's netlist, junctions in um2 and um."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fingers"


def read(name):
    return (CASES / name).read_text().splitlines()


def devices(lines):
    out = {}
    for line in lines:
        words = line.split()
        if words and any(word.startswith("sg13_lv") for word in words):
            values = dict(word.split("=") for word in words[6:])
            out[words[0]] = {"nets": tuple(words[1:6]), **values}
    return out


def microns(device, name, power):
    return merge_fingers.number(device[name]) * 1e6 ** power


def merged_pieces():
    return merge_fingers.merge(read("pieces.spice"), read("pieces_schematic.spice"))


def test_fingers_each_way_round_sum_their_junctions_by_terminal():
    merged = devices(merge_fingers.merge(read("pair.spice"), read("pair_schematic.spice")))
    pmos = merged["XP"]
    assert pmos["nets"] == ("d", "g", "s", "b", "sg13_lv_pmos")
    assert int(pmos["ng"]) == 3
    assert microns(pmos, "w", 1) == pytest.approx(12.0, rel=1e-6, abs=0)
    assert microns(pmos, "ad", 2) == pytest.approx(1.5, rel=1e-6, abs=0)
    assert microns(pmos, "as", 2) == pytest.approx(2.2, rel=1e-6, abs=0)
    assert microns(pmos, "pd", 1) == pytest.approx(9.0, rel=1e-6, abs=0)
    assert microns(pmos, "ps", 1) == pytest.approx(13.0, rel=1e-6, abs=0)


def test_each_drawn_piece_comes_back_with_its_own_ng_and_share():
    merged = devices(merged_pieces())
    assert sorted(merged) == ["XP1", "XP2", "XVA", "XVB"]
    for name in ("XP1", "XP2"):
        piece = merged[name]
        # the schematic's orientation, drain on vss, though half the fingers were drawn the other way
        assert piece["nets"] == ("vss", "g", "x", "x", "sg13_lv_pmos")
        assert int(piece["ng"]) == 3
        assert microns(piece, "w", 1) == pytest.approx(12.0, rel=1e-6, abs=0)
        assert microns(piece, "l", 1) == pytest.approx(0.26, rel=1e-6, abs=0)
        assert microns(piece, "ad", 2) == pytest.approx(2.88, rel=1e-6, abs=0)
        assert microns(piece, "pd", 1) == pytest.approx(17.44, rel=1e-6, abs=0)
        assert microns(piece, "as", 2) == pytest.approx(2.95, rel=1e-6, abs=0)
        assert microns(piece, "ps", 1) == pytest.approx(17.6, rel=1e-6, abs=0)
        assert piece["pre_layout"] == "0"
        assert "rfmode" not in piece


def test_varactors_share_their_control_net_by_ng_split_between_source_and_drain():
    merged = devices(merged_pieces())
    for name, ng, area, perimeter in (("XVA", 2, 2.0666667, 9.0666667), ("XVB", 4, 4.1333333, 18.133333)):
        varactor = merged[name]
        assert varactor["nets"][0] == varactor["nets"][2] == "vc"
        assert int(varactor["ng"]) == ng
        assert microns(varactor, "w", 1) == pytest.approx(2.025 * ng, rel=1e-6, abs=0)
        assert varactor["rfmode"] == "1"
        for key in ("ad", "as"):
            assert microns(varactor, key, 2) == pytest.approx(area, rel=1e-6, abs=0)
        for key in ("pd", "ps"):
            assert microns(varactor, key, 1) == pytest.approx(perimeter, rel=1e-6, abs=0)


def test_junctions_are_kept_net_by_net():
    def by_net(lines):
        totals = {}
        for device in devices(lines).values():
            drain, _, source = device["nets"][:3]
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                old = totals.get(net, (0.0, 0.0))
                totals[net] = (old[0] + microns(device, area, 2), old[1] + microns(device, perimeter, 1))
        return totals

    before, after = by_net(read("pieces.spice")), by_net(merged_pieces())
    assert sorted(before) == sorted(after) == ["vc", "vss", "x"]
    for net in before:
        assert after[net][0] == pytest.approx(before[net][0], rel=1e-8, abs=0)
        assert after[net][1] == pytest.approx(before[net][1], rel=1e-8, abs=0)
    assert after["vss"][0] == pytest.approx(5.76, rel=1e-6, abs=0)
    assert after["x"][0] == pytest.approx(5.9, rel=1e-6, abs=0)


def test_capacitors_and_other_lines_are_kept_in_place():
    lines = merged_pieces()
    assert lines[0].startswith("* two pieces")
    assert lines[2].startswith(".subckt pieces")
    assert lines[-4:] == ["Cw0 g x 9.68e-15", "X12 g x cap_cmim l=15.7u w=15.7u", "Cw1 vc a 1.5e-16", ".ends pieces"]
    assert len(lines) == 3 + 4 + 4


def test_a_finger_count_that_differs_from_the_schematic_fails():
    schematic = [line.replace("ng=4", "ng=3") for line in read("pieces_schematic.spice")]
    with pytest.raises(ValueError, match="4 fingers"):
        merge_fingers.merge(read("pieces.spice"), schematic)


def test_fingers_with_no_schematic_device_fail():
    schematic = [line for line in read("pieces_schematic.spice") if not line.startswith("XVB")]
    with pytest.raises(ValueError, match="fingers"):
        merge_fingers.merge(read("pieces.spice"), schematic)


def test_a_schematic_device_that_is_not_drawn_fails():
    lines = [line for line in read("pieces.spice") if " vc b vc " not in line]
    with pytest.raises(ValueError, match="XVB"):
        merge_fingers.merge(lines, read("pieces_schematic.spice"))


@pytest.mark.parametrize("garbled", [
    "X13 vss g x sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u",
    "X13 vss g x x sg13_lv_pmos ad=0.76q pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u",
    "X13 vss g x x sg13_lv_pmos ad=0.76p pd 4.38u as=0.76p ps=4.38u w=4u l=0.26u",
    "X13 vss g x x sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u",
])
def test_a_garbled_finger_fails(garbled):
    lines = read("pieces.spice")
    with pytest.raises((ValueError, KeyError)):
        merge_fingers.merge(lines[:-1] + [garbled, lines[-1]], read("pieces_schematic.spice"))


def test_a_finger_with_ng_is_refused():
    lines = [line.replace("w=4u l=0.26u", "w=4u l=0.26u ng=2", 1) if line.startswith("X0 ") else line
             for line in read("pieces.spice")]
    with pytest.raises(ValueError, match="ng=2"):
        merge_fingers.merge(lines, read("pieces_schematic.spice"))


def test_a_finger_width_off_the_schematic_fails():
    schematic = [line.replace("w=12u", "w=13u") for line in read("pieces_schematic.spice")]
    with pytest.raises(ValueError, match="XP1"):
        merge_fingers.merge(read("pieces.spice"), schematic)


def test_unequal_pieces_on_the_same_terminals_share_by_ng():
    schematic = [line.replace("w=12u l=0.26u ng=3", "w=8u l=0.26u ng=2") if line.startswith("XP1") else
                 line.replace("w=12u", "w=16u").replace("ng=3", "ng=4") for line in read("pieces_schematic.spice")]
    merged = devices(merge_fingers.merge(read("pieces.spice"), schematic))
    for name, ng, share in (("XP1", 2, 1 / 3), ("XP2", 4, 2 / 3)):
        assert int(merged[name]["ng"]) == ng
        assert microns(merged[name], "w", 1) == pytest.approx(4.0 * ng, rel=1e-6, abs=0)
        assert microns(merged[name], "ad", 2) == pytest.approx(5.76 * share, rel=1e-6, abs=0)
        assert microns(merged[name], "ps", 1) == pytest.approx(35.2 * share, rel=1e-6, abs=0)
