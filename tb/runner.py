"""Builds an RTL top on Icarus and runs one cocotb module on it, for pytest and the logic bench."""

import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
NOT_PASSED = ("failure", "error", "skipped")
PLL_CTRL_SOURCES = ["sync_bit", "reset_sync", "edge_count", "ref_watch", "gain_cal", "band_search", "lock_detect",
                    "spread_tri", "pll_regs", "startup_seq", "mash111", "pll_ctrl"]


class RunError(Exception):
    pass


def case_results(results_xml):
    """{case: [failure, error or skipped tags]} from cocotb's JUnit file."""
    cases = ElementTree.parse(results_xml).getroot().iter("testcase")
    return {case.get("name"): [child.tag for child in case if child.tag in NOT_PASSED] for case in cases}


def run(test_module, toplevel, sources, build_dir, testcase=None, seed=1, rtl=RTL):
    """Each cocotb case of test_module on toplevel, from the sources in rtl, as {case: tags}; raises RunError when
    nothing could run."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RunError("Icarus (iverilog, vvp) is not on PATH")
    from cocotb_tools.runner import get_runner

    # the simulator's Python takes its path from this process
    for folder in (ROOT, ROOT / "tb"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    build_dir = Path(build_dir).resolve()
    results_xml = build_dir / f"{test_module}.xml"
    results_xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(
        sources=[Path(rtl) / f"{name}.sv" for name in sources],
        hdl_toplevel=toplevel,
        build_dir=build_dir,
        timescale=("1ns", "1ps"),
        always=True,
        log_file=build_dir / "build.log",
    )
    # cocotb's runner exits as soon as a case fails, so the cases are read back from its results either way
    try:
        runner.test(
            test_module=test_module,
            hdl_toplevel=toplevel,
            build_dir=build_dir,
            test_dir=build_dir,
            testcase=testcase,
            seed=seed,
            results_xml=str(results_xml),
            log_file=build_dir / f"{test_module}.log",
        )
    except SystemExit:
        pass
    if not results_xml.is_file():
        raise RunError(f"{test_module} wrote no results, see {build_dir / f'{test_module}.log'}")
    results = case_results(results_xml)
    if not results:
        raise RunError(f"{test_module} ran no case")
    return results
