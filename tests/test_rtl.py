"""Runs the cocotb benches of the logic on Icarus."""

import pytest

from tb import runner

BUILD = runner.ROOT / "build" / "rtl"
BENCHES = {
    "mash111": ("test_mash111", "mash111", ["mash111"], 5),
    "gain_cal": ("test_gain_cal", "gain_cal", ["gain_cal"], 1),
    "pll_ctrl": ("test_pll_ctrl", "pll_ctrl", runner.PLL_CTRL_SOURCES, 19),
    "reset": ("test_reset", "pll_ctrl", runner.PLL_CTRL_SOURCES, 5),
}


@pytest.mark.parametrize("bench", BENCHES)
def test_cocotb(bench):
    module, toplevel, sources, least = BENCHES[bench]
    try:
        results = runner.run(module, toplevel, sources, BUILD / bench)
    except runner.RunError as error:
        pytest.fail(str(error))
    failed = {name: tags for name, tags in results.items() if tags}
    assert not failed, f"cocotb cases not passed: {failed}"
    assert len(results) >= least, f"only {len(results)} cocotb cases ran"
