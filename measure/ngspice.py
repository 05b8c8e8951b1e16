"""One ngspice batch run in a bench's folder, with its log checked.

Every run of the project's tree takes one of as many slots as the machine has cores, so that the benches that
signoff starts side by side never run more ngspice processes than there are cores. On this machine 16 runs at once
took 33 % more CPU time each than 8. Runs queue first by class, then in order of arrival. A bench whose runs form a
long chain sets QUEUE_CLASS to 0 at its start, so that the runs of wide benches fill the cores around its chain.
A bench that only fills the cores that others leave idle sets it to 2.
"""

import fcntl
import os
import re
import shutil
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

PROBLEM = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|aborted|timestep too small|singular matrix|"
                     r"no such vector|unable to open|undefined parameter|measure.*failed|"
                     r"too (few|many) parameters", re.I | re.M)
DONE = "RUN DONE"


SLOTS = Path(__file__).resolve().parent.parent / "build" / "ngspice_slots"
POLL = 0.1
QUEUE_CLASS = 1


class SimulationError(Exception):
    pass


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


@contextmanager
def slot(folder=None, count=None, queue_class=None):
    """Holds one slot while the block runs. Waiters queue by ticket, and a dead process's ticket is dropped."""
    folder = Path(folder or SLOTS)
    count = count or os.cpu_count() or 1
    queue_class = QUEUE_CLASS if queue_class is None else queue_class
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / f"{queue_class}_{time.time_ns():020d}_{os.getpid()}_{threading.get_ident()}"
    ticket.touch()
    handle = None
    try:
        while handle is None:
            waiting = sorted(queue.iterdir())
            head = next((entry for entry in waiting if alive(int(entry.name.split("_")[2]))), None)
            for entry in waiting:
                if entry is head:
                    break
                entry.unlink(missing_ok=True)
            if head == ticket:
                for number in range(count):
                    candidate = open(folder / f"slot{number}", "a")
                    try:
                        fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        candidate.close()
                        continue
                    handle = candidate
                    break
            if handle is None:
                time.sleep(POLL)
        ticket.unlink(missing_ok=True)
        yield
    finally:
        ticket.unlink(missing_ok=True)
        if handle is not None:
            handle.close()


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
    with slot(), open(log, "w") as handle:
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
