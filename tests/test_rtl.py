"""Runs the cocotb bench of mash111 on Icarus."""

import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
MIN_TESTS = 5
NOT_PASSED = ("failure", "error", "skipped")


def case_results(results_xml):
    cases = ElementTree.parse(results_xml).getroot().iter("testcase")
    return {case.get("name"): [child.tag for child in case if child.tag in NOT_PASSED] for case in cases}


def test_mash111_cocotb():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on PATH")
    from cocotb_tools.runner import get_runner

    # the simulator's Python takes its path from this process
    for folder in (ROOT, ROOT / "tb"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    results_xml = BUILD / "results.xml"
    results_xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "mash111.sv"],
        hdl_toplevel="mash111",
        build_dir=BUILD,
        timescale=("1ns", "1ps"),
        always=True,
        log_file=BUILD / "build.log",
    )
    runner.test(
        test_module="test_mash111",
        hdl_toplevel="mash111",
        build_dir=BUILD,
        test_dir=BUILD,
        results_xml=str(results_xml),
        log_file=BUILD / "test.log",
    )

    assert results_xml.is_file(), "the cocotb bench wrote no results"
    results = case_results(results_xml)
    failed = {name: tags for name, tags in results.items() if tags}
    assert not failed, f"cocotb cases not passed: {failed}"
    assert len(results) >= MIN_TESTS, f"only {len(results)} cocotb cases ran"
