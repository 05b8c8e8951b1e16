"""Tuning curves of the 16 bands from a bank run's tuning.csv and bands.csv.

Usage: python3 benches/plot_tuning.py RUN_DIR [OUT_PNG]
RUN_DIR is the bank bench's $SIGNOFF_DIR of one corner.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BANDS = 16


def rows(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_tuning.py RUN_DIR [OUT_PNG]")
    run = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "tuning.png"
    curves = {}
    for row in rows(run / "tuning.csv"):
        curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
    if sorted(curves) != list(range(BANDS)) or any(len(points) < 5 for points in curves.values()):
        sys.exit(f"{run / 'tuning.csv'}: not five points for each of {BANDS} bands")
    lock = {int(row["band"]): row for row in rows(run / "bands.csv")}
    if sorted(lock) != list(range(BANDS)):
        sys.exit(f"{run / 'bands.csv'}: not {BANDS} bands")
    corner = run.name

    fig, ax = plt.subplots(figsize=(6, 4.5), dpi=80)
    for band in range(BANDS):
        vctrl, f = zip(*sorted(curves[band]))
        ax.plot(vctrl, f, marker="o", markersize=3, color=plt.cm.viridis(band / (BANDS - 1)),
                label=f"{band}" if band in (0, 5, 10, 15) else None)
        if lock[band]["vctrl_lock_v"]:
            ax.plot(float(lock[band]["vctrl_lock_v"]), 3.0, marker="x", color="k", markersize=5,
                    label="lock point" if band == min(b for b in lock if lock[b]["vctrl_lock_v"]) else None)
    ax.axhspan(2.925, 3.075, color="0.85", zorder=0, label="2.925 to 3.075 GHz")
    ax.axhline(3.0, color="0.5", linewidth=0.8)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("settled frequency (GHz)")
    ax.set_title(f"Oscillator bands, bank bench, {corner}, drawn core extracted")
    ax.legend(title="band", fontsize=7, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
