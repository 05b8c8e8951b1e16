"""Draws doc/plots/lock.png from the data that the loop bench leaves in its run folder."""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from loop import LOCK_CYCLES, phase_figures  # noqa: E402
from measure import edges, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="the loop bench's run folder")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--label", default="tt, transistors")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/lock.png"))
    options = parser.parse_args()
    if not options.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")

    data = spice.read_wrdata(Path(options.folder) / "loop.dat", names=["v(ref)", "v(fdiv)", "v(xpll.vctrl)"])
    error, start, lock = phase_figures(data, options.vdd)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    cycles = range(len(error))
    top.plot(cycles, error * 1e12, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.axvspan(len(error) - LOCK_CYCLES - 0.5, len(error) - 0.5, color="tab:green", alpha=0.15)
    top.set_xlabel("reference cycle")
    top.set_ylabel("phase error fb - ref (ps)")
    top.set_title(f"Closed loop, {options.label}: start {start:.0f} ps, last {LOCK_CYCLES} cycles within {lock:.1f} ps",
                  fontsize=10)
    # vctrl carries the oscillator's ripple, so each reference cycle's mean is drawn over it
    time, vctrl = data["time"], data["v(xpll.vctrl)"]
    ref = edges.crossings(time, data["v(ref)"], 0.5 * options.vdd)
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
                                          "Description": f"generated from {Path(options.folder) / 'loop.dat'}"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
