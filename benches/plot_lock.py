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
from measure import edges, spice  # noqa: E402


def read_step(path):
    """Cycle, transistors' and model's phase error in ps, from the bench's step.csv."""
    with open(path) as file:
        rows = list(csv.DictReader(file))
    if not rows:
        raise ValueError(f"{path}: no rows")
    try:
        return tuple(np.array([float(row[key]) for row in rows]) for key in ("cycle", "transistors_ps", "model_ps"))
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
    vdd = float(corner["vdd"])
    cycles, transistors, model = read_step(folder / "step.csv")
    data = spice.read_wrdata(folder / "loop.dat", names=["v(ref)", "v(fdiv)", "v(xpll.vctrl)"])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    top.plot(cycles, transistors, "o-", markersize=3, label="transistors")
    top.plot(cycles, model, "-", color="tab:orange", label="model")
    top.axhline(0, color="grey", linewidth=0.5)
    top.axvspan(cycles[-1] - LOCK_CYCLES + 0.5, cycles[-1] + 0.5, color="tab:green", alpha=0.15)
    top.set_xlabel("reference cycle")
    top.set_ylabel("phase error fb - ref (ps)")
    top.legend(fontsize=8)
    lock = np.max(np.abs(transistors[-LOCK_CYCLES:]))
    top.set_title(f"Closed loop, {corner['name']}, band {corner['oscillator']['band']}: start {transistors[0]:.0f} ps, "
                  f"last {LOCK_CYCLES} cycles within {lock:.1f} ps", fontsize=9)
    # vctrl carries the oscillator's ripple, so each reference cycle's mean is drawn over it
    time, vctrl = data["time"], data["v(xpll.vctrl)"]
    ref = edges.crossings(time, data["v(ref)"], 0.5 * vdd)
    middles = 0.5 * (ref[1:] + ref[:-1])
    means = [np.trapezoid(vctrl[(time >= a) & (time <= b)], time[(time >= a) & (time <= b)]) / (b - a)
             for a, b in zip(ref[:-1], ref[1:])]
    bottom.plot(time * 1e9, vctrl * 1e3, color="lightgrey", linewidth=0.5)
    bottom.plot(middles * 1e9, np.array(means) * 1e3, "o-", markersize=3)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (mV)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.out, metadata={"Software": "benches/plot_lock.py",
                                          "Description": f"generated from {folder}"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
