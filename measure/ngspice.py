"""One ngspice batch run in a bench's folder, with its log checked."""

import os
import re
import shutil
import subprocess
from pathlib import Path

PROBLEM = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|aborted|timestep too small|singular matrix|"
                     r"no such vector|unable to open|undefined parameter|measure.*failed|"
                     r"too (few|many) parameters", re.I | re.M)
DONE = "RUN DONE"


class SimulationError(Exception):
    pass


def kit_paths():
    root = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    return {"stdcells": root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            "spiceinit": root / "libs.tech/ngspice/.spiceinit"}


def run(folder, name, deck):
    """Writes NAME.sp, runs it, returns the log text and the CPU minutes, which cpu.txt in the folder lists.

    The deck's control block must end by echoing DONE, so that a run cut short is never read as a result.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    if DONE not in deck:
        raise SimulationError(f"{name}.sp does not echo '{DONE}' at its end")
    spiceinit = kit_paths()["spiceinit"]
    if not spiceinit.exists():
        raise SimulationError(f"missing {spiceinit}")
    if not (folder / ".spiceinit").exists():
        shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    # CPU time of this ngspice alone, since a bench may run several at once
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    minutes = usage.ru_utime / 60
    with open(folder / "cpu.txt", "a") as table:
        table.write(f"{name} {minutes:.2f}\n")
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {name}.sp, see {log}")
    problem = PROBLEM.search(text)
    if problem:
        raise SimulationError(f"'{problem[0].strip()}' in {log}")
    if not re.search(rf"(?m)^{DONE}\s*$", text):
        raise SimulationError(f"{name}.sp did not finish, see {log}")
    return text, minutes


def echoed(text, key):
    """Values of lines 'KEY value' echoed by a deck, in order."""
    values = [float(value) for value in re.findall(rf"(?m)^{re.escape(key)}\s+(\S+)\s*$", text)]
    if not values:
        raise SimulationError(f"no '{key}' line in the log")
    return values
