import numpy as np
import pytest

from benches import power

VDD = 1.2
PERIOD = 8e-9
EDGE = 50e-12

PARENT = """* parent
.subckt top vdd vss a b
xone vdd vss a one
xtwo vss vdd b two
xthree a b vss three
.ends top
"""

DECK = """* closed loop
.include "/somewhere/build/header.spice"
.include "/kit/cells.spice"
.include "/somewhere/circuits/pll.spice"
.control
save v(ref) i(vdd)
tran 1p 1n
wrdata loop.dat v(ref) i(vdd)
echo RUN DONE
.endc
"""


# metering

def test_each_block_gets_its_own_meter():
    text = power.metered(PARENT, "top", {"first": ["xone"], "second": ["xtwo"]})
    assert "xone vdd_first vss a one" in text
    assert "xtwo vss vdd_second b two" in text
    assert "xthree a b vss three" in text
    assert "Vmeter_first vdd vdd_first 0" in text
    assert "Vmeter_second vdd vdd_second 0" in text
    assert text.index("Vmeter_second") < text.index(".ends top")


def test_block_left_off_the_meters_fails():
    with pytest.raises(ValueError, match="xtwo"):
        power.metered(PARENT, "top", {"first": ["xone"]})


def test_named_instance_missing_fails():
    with pytest.raises(ValueError, match="xfour"):
        power.metered(PARENT, "top", {"first": ["xone"], "second": ["xtwo", "xfour"]})


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        power.metered(PARENT, "bottom", {"first": ["xone"]})


# deck

def test_deck_takes_the_new_includes_and_writes_the_meters():
    deck = power.rewrite_deck(DECK, {"header.spice": "/run/header.spice", "pll.spice": "/out/pll.spice"},
                              ["i(v.xpll.vmeter_one)"])
    assert '.include "/run/header.spice"' in deck
    assert '.include "/out/pll.spice"' in deck
    assert '.include "/kit/cells.spice"' in deck
    assert "save v(ref) i(vdd) i(v.xpll.vmeter_one)" in deck
    assert "wrdata power.dat v(ref) i(vdd) i(v.xpll.vmeter_one)" in deck


def test_deck_without_an_include_fails():
    with pytest.raises(ValueError, match="vco.spice"):
        power.rewrite_deck(DECK, {"vco.spice": "/out/vco.spice"}, [])


def test_deck_without_wrdata_fails():
    with pytest.raises(ValueError, match="wrdata"):
        power.rewrite_deck(DECK.replace("wrdata loop.dat", "print"), {"pll.spice": "/out/pll.spice"}, [])


# split

def run_data(currents, cycles=12):
    """Reference clock and constant block currents; the supplies carry the negative sum of their blocks."""
    time = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    phase = (time - 1e-9) % PERIOD
    ref = np.clip(np.minimum(phase / EDGE, (0.5 * PERIOD + EDGE - phase) / EDGE), 0, 1) * VDD
    data = {"time": time, "v(ref)": ref}
    vectors = {}
    for block, current in currents.items():
        vectors[block] = f"i({block})"
        data[f"i({block})"] = np.full_like(time, current)
    data["i(vdd)"] = -np.full_like(time, sum(currents[b] for b in power.PLL_BLOCKS))
    data["i(vosc)"] = -np.full_like(time, sum(currents[b] for b in power.VCO_BLOCKS))
    return data, vectors


def currents():
    blocks = list(power.PLL_BLOCKS) + list(power.VCO_BLOCKS)
    return {block: 1e-4 * (index + 1) for index, block in enumerate(blocks)}


def test_split_known_currents():
    given = currents()
    data, vectors = run_data(given)
    blocks, supplies = power.split(data, VDD, vectors)
    for block, current in given.items():
        assert blocks[block] == pytest.approx(VDD * current, rel=1e-9, abs=0)
    assert supplies["vdd_osc"] == pytest.approx(VDD * sum(given[b] for b in power.VCO_BLOCKS), rel=1e-9, abs=0)


def test_split_reads_the_last_cycles_alone():
    given = currents()
    data, vectors = run_data(given)
    early = data["time"] < 3 * PERIOD
    data["i(core)"][early] *= 2
    data["i(vosc)"][early] -= given["core"]
    blocks, _ = power.split(data, VDD, vectors)
    assert blocks["core"] == pytest.approx(VDD * given["core"], rel=1e-9, abs=0)


def test_split_meters_that_miss_their_supply_fail():
    given = currents()
    data, vectors = run_data(given)
    data["i(vosc)"] = 2 * data["i(vosc)"]
    with pytest.raises(ValueError, match="vdd_osc"):
        power.split(data, VDD, vectors)


def test_split_reversed_meter_fails():
    given = currents()
    data, vectors = run_data(given)
    data["i(buffer)"] = -data["i(buffer)"]
    with pytest.raises(ValueError, match="buffer"):
        power.split(data, VDD, vectors)


def test_split_too_few_cycles_fails():
    data, vectors = run_data(currents(), cycles=5)
    with pytest.raises(ValueError, match="reference edges"):
        power.split(data, VDD, vectors)


def test_printed_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("start_error_ps = 156.7\npower_mw = 15.31\n")
    assert power.printed(log, "power_mw") == 15.31
    log.write_text("start_error_ps = 156.7\n")
    with pytest.raises(ValueError, match="power_mw"):
        power.printed(log, "power_mw")
