"""Runs the loop step decks at tt and prints each step's phase errors."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

STEPS = Path(__file__).resolve().parent
sys.path.insert(0, str(STEPS.parent.parent))
sys.path.insert(0, str(STEPS.parent))

from loop import phase_figures  # noqa: E402
from measure import spice  # noqa: E402
from measure.ngspice import PROBLEM  # noqa: E402

VDD = 1.2


def run_step(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / f"{deck.stem}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before) / 60
    if result.returncode != 0:
        raise RuntimeError(f"{deck.name}: ngspice exited with {result.returncode}")
    problem = PROBLEM.search((folder / f"{deck.stem}.log").read_text())
    if problem:
        raise RuntimeError(f"{deck.name}: '{problem[0].strip()}' in {folder / deck.stem}.log")
    data = spice.read_wrdata(folder / f"{deck.stem}.dat", names=["v(ref)", "v(fdiv)"])
    _, start, lock = phase_figures(data, VDD)
    return start, lock, minutes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("steps", nargs="*", help="deck names, default every step*.sp")
    parser.add_argument("--out", help="run folder, default a new one under the system's temporary folder")
    options = parser.parse_args()

    decks = [STEPS / name for name in options.steps] or sorted(STEPS.glob("step*.sp"))
    out = Path(options.out or tempfile.mkdtemp(prefix="loop-steps-"))
    failed = 0
    for deck in decks:
        try:
            start, lock, minutes = run_step(deck, out / deck.stem)
        except (RuntimeError, ValueError, OSError) as problem:
            print(f"{deck.stem}: failed, {problem}", file=sys.stderr)
            failed += 1
            continue
        print(f"{deck.stem}.start_error_ps = {start:.1f}")
        print(f"{deck.stem}.lock_error_ps = {lock:.1f}")
        print(f"{deck.stem}.cpu_minutes = {minutes:.2f}")
        sys.stdout.flush()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
