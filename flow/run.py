"""pll_ctrl through the kit's OpenROAD flow, then its routed slack at the slow and fast Liberty corners."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402

LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
STAGES = Path("results/ihp-sg13g2/pll_ctrl/base")
LOGS = Path("logs/ihp-sg13g2/pll_ctrl/base")


class FlowError(Exception):
    pass


def run(command, folder, log, environment):
    with open(folder / log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if status.returncode != 0:
        tail = (folder / log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError("\n".join(tail + [f"{command[0]} exited with {status.returncode}, see {folder / log}"]))


def worst_slack(text, kind, name):
    values = re.findall(rf"(?m)^worst slack {kind} (-?[0-9.]+)$", text)
    if len(values) != 1:
        raise FlowError(f"{name}: {len(values)} lines of worst {kind} slack")
    return float(values[0])


def route_violations(text):
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("5_2_route.log holds no count of violations")
    return int(counts[-1])


def cell_area(text):
    found = re.findall(r"(?m)^Design area ([0-9.]+) um\^2 ", text)
    if len(found) != 1:
        raise FlowError("the timing log holds no design area")
    return float(found[0])


def figures(timing, route):
    """Figures from each corner's timing log and the router's log, with the worst corner's slack."""
    setup = {corner: worst_slack(text, "max", corner) for corner, text in timing.items()}
    hold = {corner: worst_slack(text, "min", corner) for corner, text in timing.items()}
    if not setup:
        raise FlowError("no timing log")
    for corner in timing:
        print(f"{corner} corner: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")
    return [("setup_slack_ns", f"{min(setup.values()):.3f}"), ("hold_slack_ns", f"{min(hold.values()):.3f}"),
            ("route_violations", str(route_violations(route))),
            ("cell_area_um2", f"{cell_area(timing[next(iter(timing))]):.0f}")]


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "PROJECT": str(ROOT),
                   "P_WINDOW_TCL": os.environ.get("P_WINDOW_TCL", str(ROOT / "flow" / "p_window.tcl"))}

    # The flow runs on one core in one of the machine's slots, like an ngspice run, so that beside the benches
    # the machine never runs more processes than it has cores.
    with ngspice.slot():
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"PROJECT={ROOT}",
             "NUM_CORES=1"], folder, "flow.log", environment)
        for corner, library in LIBERTY.items():
            run(["openroad", "-exit", "-no_splash", "-no_init", str(ROOT / "flow" / "timing.tcl")], folder,
                f"timing_{corner}.log",
                {**environment, "FLOW_CORNER": corner, "RESULTS_DIR": str(folder / STAGES),
                 "CORNER_LIB": f"{flow_home}/platforms/ihp-sg13g2/lib/{library}",
                 "SDC_FILE": str(ROOT / "flow" / "constraint.sdc")})

    timing = {corner: (folder / f"timing_{corner}.log").read_text() for corner in LIBERTY}
    for name, value in figures(timing, (folder / LOGS / "5_2_route.log").read_text()):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
