"""Results of ngspice runs kept by what the run simulates, so that a second bench with the same run reads them.

The model and loop benches characterise the same oscillator and pump at each corner, and a planted fault reruns a
bench whose runs it mostly leaves alone. A run's key covers its deck, every file that the deck includes outside the
kit, read as text, and of the project's netlists only the subcircuits that the deck reaches. Kit files and the
simulator count by path, size and modification time. A run that failed is never kept, and an entry that lacks a
file it lists is not read.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "ngspice_reuse"
INCLUDE = re.compile(r"""(?im)^\s*\.(include|inc|lib)\s+["']?([^\s"']+)["']?""")
OUTPUT = re.compile(r"(?im)^\s*(wrdata|write)\s+(\S+)")
SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")


def installed(path):
    """Kit and tool files, which do not change within a run and count by their stat."""
    places = [os.environ.get("PDK_ROOT", "/opt/pdk"), "/opt", "/usr"]
    return any(str(path).startswith(str(place).rstrip("/") + "/") for place in places if place)


def stamp(path):
    status = path.stat()
    return f"{path} {status.st_size} {status.st_mtime_ns}"


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def references(lines):
    """Subcircuit names that the instance lines use."""
    found = set()
    for line in lines:
        words = line.split()
        if words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if names:
                found.add(names[-1].lower())
    return found


def split(text):
    """(lines outside any subcircuit, {name: [definitions]}) of one netlist."""
    outside, blocks, current = [], {}, None
    for line in logical_lines(text):
        if current is None and (match := SUBCKT.match(line)):
            current = [line]
            blocks.setdefault(match[1].lower(), []).append(current)
        elif current is not None:
            current.append(line)
            if ENDS.match(line):
                current = None
        else:
            outside.append(line)
    return outside, blocks


def key(deck, folder):
    """Digest of all that the run simulates. None where an included file can't be read or an output lies outside the
    folder, and the run is then made and not kept."""
    folder = Path(folder).resolve()
    if any("/" in name for name in outputs(deck, folder)):
        return None
    # A planted fault runs in a copy of the project, under another root.
    parts = [deck.replace(str(folder), "<folder>").replace(str(ROOT), "<root>")]
    spiceinit = Path(folder) / ".spiceinit"
    if spiceinit.exists():
        parts.append(spiceinit.read_text(errors="replace"))
    if ngspice := shutil.which("ngspice"):
        parts.append(stamp(Path(ngspice).resolve()))
    pool, seen, waiting = {}, set(), [deck]
    while waiting:
        for _, name in INCLUDE.findall(waiting.pop()):
            path = Path(name) if Path(name).is_absolute() else Path(folder) / name
            if path in seen:
                continue
            seen.add(path)
            if installed(path.resolve()):
                try:
                    parts.append(stamp(path.resolve()))
                except OSError:
                    return None
                continue
            try:
                outside, blocks = split(path.read_text(errors="replace"))
            except OSError:
                return None
            parts.append("\n".join(outside).replace(str(folder), "<folder>").replace(str(ROOT), "<root>"))
            for subckt, definitions in blocks.items():
                pool.setdefault(subckt, []).extend(definitions)
            waiting.append("\n".join(outside))
    reached, frontier = set(), references(logical_lines(deck))
    while frontier:
        subckt = frontier.pop()
        if subckt in reached or subckt not in pool:
            continue
        reached.add(subckt)
        for definition in pool[subckt]:
            frontier |= references(definition[1:])
    parts += ["\n".join(line for definition in pool[name] for line in definition) for name in sorted(reached)]
    return hashlib.sha256("\n\0".join(parts).encode()).hexdigest()


def outputs(deck, folder):
    """Files that the deck writes, relative to its folder."""
    prefix = str(Path(folder).resolve()).rstrip("/") + "/"
    return sorted({name[len(prefix):] if name.startswith(prefix) else name for _, name in OUTPUT.findall(deck)})


@contextmanager
def held(digest):
    """One bench at a time makes or reads an entry."""
    STORE.mkdir(parents=True, exist_ok=True)
    with open(STORE / f"{digest}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield STORE / digest


def fetch(entry, folder, log):
    """Copies a complete entry's outputs and log into the folder, or returns False."""
    try:
        listed = json.loads((entry / "manifest.json").read_text())
    except (OSError, ValueError):
        return False
    files = {name: entry / name for name in listed}
    if not all(path.is_file() and path.stat().st_size == size for path, size in
               ((files[name], listed[name]) for name in listed)):
        return False
    for name, path in files.items():
        shutil.copyfile(path, log if name == "run.log" else Path(folder) / name)
    return True


def keep(entry, folder, log, deck):
    """Stores the run's outputs and log, the manifest last, so a cut entry is never read."""
    if entry.exists():
        shutil.rmtree(entry)
    entry.mkdir(parents=True)
    listed = {}
    for name in outputs(deck, folder):
        source = Path(folder) / name
        if not source.is_file():
            return
        shutil.copyfile(source, entry / name)
        listed[name] = source.stat().st_size
    shutil.copyfile(log, entry / "run.log")
    listed["run.log"] = Path(log).stat().st_size
    (entry / "manifest.json").write_text(json.dumps(listed))
