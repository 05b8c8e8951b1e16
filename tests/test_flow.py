import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

ROUTE = """[INFO DRT-0199]   Number of violations = 245.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
"""


def timing(setup, hold, area="64359"):
    return f"worst slack max {setup}\nworst slack min {hold}\nDesign area {area} um^2 44% utilization.\n"


def test_worst_corner_in_either_order():
    for first, second in (("slow", "fast"), ("fast", "slow")):
        logs = {first: timing("1.633", "0.206"), second: timing("3.422", "-0.059")}
        figures = dict(run.figures(logs, ROUTE))
        assert figures["setup_slack_ns"] == "1.633"
        assert figures["hold_slack_ns"] == "-0.059"


def test_last_count_of_violations():
    figures = dict(run.figures({"slow": timing("1", "1")}, ROUTE))
    assert figures["route_violations"] == "0"
    assert dict(run.figures({"slow": timing("1", "1")}, ROUTE + "Number of violations = 7.\n"))[
        "route_violations"] == "7"


def test_area():
    assert dict(run.figures({"slow": timing("1", "1", "123.4")}, ROUTE))["cell_area_um2"] == "123"


@pytest.mark.parametrize("text", ["", "worst slack max 1.0\n", "worst slack max 1.0\nworst slack max 2.0\n"
                                  "worst slack min 0.1\n", "worst slack max x\nworst slack min 0.1\n"])
def test_garbled_timing_fails(text):
    with pytest.raises(run.FlowError):
        run.figures({"slow": text + "Design area 1 um^2 1% utilization.\n"}, ROUTE)


def test_missing_route_count_fails():
    with pytest.raises(run.FlowError):
        run.figures({"slow": timing("1", "1")}, "[INFO DRT-0199] done\n")


def test_no_timing_fails():
    with pytest.raises(run.FlowError):
        run.figures({}, ROUTE)
