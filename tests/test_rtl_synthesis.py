"""Synthesis of pll_ctrl in Yosys, and the synthesisable subset of the logic."""

import re
import shutil
import subprocess

from tb import runner

BUILD = runner.ROOT / "build" / "rtl" / "synthesis"
TOP = "pll_ctrl"
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH*"
COMMENT_OR_STRING = re.compile(r'//[^\n]*|/\*.*?\*/|"(?:\\.|[^"\\])*"', re.DOTALL)
INITIAL = re.compile(r"\binitial\b")
HASH = re.compile(r"#")
# a parameter list follows the module or instance type it sets
PARAMETER_LIST = re.compile(r"\b([A-Za-z_]\w*)\s*(#)\s*\(")
NOT_A_TYPE = {"assign", "always", "always_comb", "always_ff", "always_latch", "begin", "else", "fork", "forever",
              "initial", "final", "repeat", "return", "wait", "do"}


def sources():
    files = sorted(runner.RTL.glob("*.sv"))
    assert files, f"no .sv file in {runner.RTL}"
    return files


def blank(match):
    return re.sub(r"[^\n]", " ", match.group())


def code(path):
    """Text of path with comments and strings blanked, so offsets and line numbers are kept."""
    return COMMENT_OR_STRING.sub(blank, path.read_text())


def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


def test_pll_ctrl_synthesis_without_latches():
    yosys = shutil.which("yosys")
    assert yosys is not None, "yosys is not on PATH"
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / "yosys.log"
    log.unlink(missing_ok=True)
    files = " ".join(str(path) for path in sources())
    script = (f"read_slang {files} --top {TOP}; synth -top {TOP}; check -assert; "
              f"select -assert-none {LATCHES}; stat")
    result = subprocess.run([yosys, "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
    assert result.returncode == 0, f"yosys failed with {result.returncode}, see {log}\n{tail}"
    assert "End of script" in log.read_text(), f"yosys did not reach the end of the script, see {log}"


def test_rtl_has_no_initial_or_delay():
    found = []
    for path in sources():
        text = code(path)
        for match in INITIAL.finditer(text):
            found.append(f"{path.name}:{line_of(text, match.start())}: initial block")
        parameter_lists = {match.start(2) for match in PARAMETER_LIST.finditer(text)
                           if match.group(1) not in NOT_A_TYPE}
        for match in HASH.finditer(text):
            if match.start() not in parameter_lists:
                found.append(f"{path.name}:{line_of(text, match.start())}: # delay")
    assert not found, "not synthesisable:\n" + "\n".join(found)
