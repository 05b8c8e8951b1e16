"""One ngspice batch run in a bench's folder, with its log checked.

Every run of the project's tree takes one of as many slots as the machine has cores, so that the benches that
signoff starts side by side never run more ngspice processes than there are cores. On this machine 16 runs at once
took 33 % more CPU time each than 8. Runs queue first by class, then in order of arrival. A bench whose runs form a
long chain sets QUEUE_CLASS to 0 at its start, so that the runs of wide benches fill the cores around its chain.
A bench that only fills the cores that others leave idle sets it to 2.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
import time
from contextlib import contextmanager
from functools import lru_cache
from pathlib import Path

PROBLEM = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|aborted|timestep too small|singular matrix|"
                     r"no such vector|unable to open|undefined parameter|measure.*failed|"
                     r"too (few|many) parameters", re.I | re.M)
DONE = "RUN DONE"


SLOTS = Path(__file__).resolve().parent.parent / "build" / "ngspice_slots"
POLL = 0.1
QUEUE_CLASS = 1
# A bench that sets SHARE takes the result of a deck that another bench of the same tree has run or is running,
# when the two decks and every file they include are the same but for comments (the loop and model benches run
# the same oscillator and pump decks at each corner).
SHARED = SLOTS.parent / "ngspice_shared"
SHARE = False
# .include FILE, or .lib FILE SECTION; a .lib line with one word opens a section of a library
INCLUDE = re.compile(r"(?i)^\s*\.(?:include|inc\s|lib\s+(?=\S+\s+\S))\s*(\"[^\"]+\"|'[^']+'|\S+)(.*)$")
OUTPUT = re.compile(r"(?im)^\s*(?:wrdata|write)\s+(\S+)")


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


def _text_digest(text, folder, seen):
    """Digest of SPICE text without its comments, each include replaced by its own file's digest, or None when an
    included file cannot be found."""
    digest = hashlib.sha256()
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            name = match[1].strip("\"'")
            path = Path(name) if os.path.isabs(name) else folder / name
            inner = _file_digest(path.resolve(), seen)
            if inner is None:
                return None
            line = f".include {inner} {match[2].strip()}"
        digest.update(line.strip().encode() + b"\n")
    return digest.hexdigest()


def _file_digest(path, seen):
    if path in seen:
        return seen[path]
    if not path.is_file():
        return None
    seen[path] = "loop"
    seen[path] = _text_digest(path.read_text(errors="replace"), path.parent, seen)
    return seen[path]


@lru_cache(maxsize=1)
def _tool_digest():
    """The ngspice program, the kit's .spiceinit and its compiled models, by content."""
    digest = hashlib.sha256()
    paths = [Path(shutil.which("ngspice")), kit_paths()["spiceinit"]]
    paths += sorted((kit_paths()["spiceinit"].parent / "osdi").glob("*.osdi"))
    for path in paths:
        digest.update(path.read_bytes())
    return digest.hexdigest()


def deck_digest(folder, deck):
    """Digest of everything a run of the deck in folder depends on, or None when it cannot be taken."""
    body = _text_digest(deck, Path(folder), {})
    if body is None:
        return None
    return hashlib.sha256(f"{body} {_tool_digest()}".encode()).hexdigest()


def outputs(deck):
    """Files that the deck's control block writes, or None when one is not a plain name in the folder."""
    names = [name.strip("\"'") for name in OUTPUT.findall(deck)]
    if any("/" in name or "{" in name or "$" in name for name in names):
        return None
    return names


@contextmanager
def shared_result(folder, name, deck):
    """Yields a function that stores a finished run, or a stored result (log text) to use in its place.

    Another run of the same digest holds the digest's lock until it has stored its result or failed, so a second
    bench waits for it rather than running the deck again.
    """
    digest = deck_digest(folder, deck) if SHARE else None
    files = outputs(deck) if digest else None
    if digest is None or files is None:
        yield None, None
        return
    SHARED.mkdir(parents=True, exist_ok=True)
    stored = SHARED / digest
    with open(SHARED / f"{digest}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (stored / "done").exists():
            for output in files:
                shutil.copy(stored / output, Path(folder) / output)
            yield None, (stored / "log").read_text(errors="replace")
            return

        def store(log_text):
            partial = SHARED / f"{digest}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            partial.mkdir()
            for output in files:
                if not (Path(folder) / output).exists():
                    return
                shutil.copy(Path(folder) / output, partial / output)
            (partial / "log").write_text(log_text)
            (partial / "done").write_text(f"{name} in {folder}\n")
            shutil.rmtree(stored, ignore_errors=True)
            partial.rename(stored)

        yield store, None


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
    with shared_result(folder, name, deck) as (store, text):
        if text is not None:
            log.write_text(text)
            with open(folder / "cpu.txt", "a") as table:
                table.write(f"{name} 0.00 shared\n")
            return text, 0.0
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
        if store is not None:
            store(text)
        return text, minutes


def echoed(text, key):
    """Values of lines 'KEY value' echoed by a deck, in order."""
    values = [float(value) for value in re.findall(rf"(?m)^{re.escape(key)}\s+(\S+)\s*$", text)]
    if not values:
        raise SimulationError(f"no '{key}' line in the log")
    return values
