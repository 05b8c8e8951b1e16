"""Draws doc/plots/lock.png from the files that the loop bench leaves in its run folder."""

import argparse
import csv
import json
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from benches.loop import LOCK_CYCLES  # noqa: E402


def column(rows, key):
    """One column of step.csv in ps, up to its first empty cell."""
    values = []
    for row in rows:
        if row[key] == "":
            break
        values.append(float(row[key]))
    return np.array(values)


def read_step(path):
    """Phase error in ps of the transistor run, its model, the settling run and its model, from step.csv."""
    with open(path) as file:
        rows = list(csv.DictReader(file))
    if not rows:
        raise ValueError(f"{path}: no rows")
    try:
        return tuple(column(rows, key) for key in ("transistors_ps", "model_ps", "settling_ps", "model_settling_ps"))
    except (KeyError, TypeError, ValueError) as problem:
        raise ValueError(f"{path}: {problem}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="the loop bench's run folder")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/lock.png"))
    options = parser.parse_args()
    if not options.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")
    folder = Path(options.folder)

    corner = json.loads((folder / "parameters.json").read_text())
    transistors, model, settling, model_settling = read_step(folder / "step.csv")
    if len(model) != len(transistors) or len(model_settling) != len(settling) or len(settling) <= LOCK_CYCLES:
        raise ValueError(f"{folder / 'step.csv'}: columns of unequal length")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    cycles = np.arange(len(settling))
    top.plot(cycles, settling, "o-", markersize=2, label="settling run")
    top.plot(cycles, model_settling, "-", color="tab:orange", label="model")
    top.axvspan(cycles[-1] - LOCK_CYCLES + 0.5, cycles[-1] + 0.5, color="tab:green", alpha=0.15)
    lock = np.max(np.abs(settling[-LOCK_CYCLES:]))
    top.set_title(f"Loop, {corner['name']}, band {corner['oscillator']['band']}. Settling run, PFD, pump and filter "
                  f"on transistors:\nlast {LOCK_CYCLES} cycles within {lock:.1f} ps", fontsize=9)
    cycles = np.arange(len(transistors))
    bottom.plot(cycles, transistors, "o-", markersize=3, label="transistor run")
    bottom.plot(cycles, model, "-", color="tab:orange", label="model")
    bottom.set_title(f"Every block on transistors: start {transistors[0]:.0f} ps, "
                     f"{transistors[-1]:.0f} ps after {len(transistors) - 1} cycles", fontsize=9)
    for axes in (top, bottom):
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.set_xlabel("reference cycle")
        axes.set_ylabel("fb - ref (ps)")
        axes.legend(fontsize=8)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.out, metadata={"Software": "benches/plot_lock.py",
                                          "Description": f"generated from {folder}"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
