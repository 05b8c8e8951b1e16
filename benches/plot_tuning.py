"""Tuning curves of the 16 bands from a bank run's tuning.csv.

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


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_tuning.py RUN_DIR [OUT_PNG]")
    run = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "tuning.png"
    with open(run / "tuning.csv") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 16:
        sys.exit(f"{run / 'tuning.csv'}: {len(rows)} bands, not 16")
    columns = [c for c in rows[0] if c.startswith("f_ghz_")]
    vctrl = [float(c[len("f_ghz_"):]) for c in columns]
    corner = run.name

    fig, ax = plt.subplots(figsize=(6, 4.5), dpi=80)
    for row in rows:
        band = int(row["band"])
        ax.plot(vctrl, [float(row[c]) for c in columns], marker="o", markersize=3,
                color=plt.cm.viridis(band / 15), label=f"{band}" if band in (0, 5, 10, 15) else None)
    ax.axhspan(2.925, 3.075, color="0.85", zorder=0, label="2.925 to 3.075 GHz")
    ax.axhline(3.0, color="0.5", linewidth=0.8)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"Oscillator bands, bank bench, {corner}, schematic")
    ax.legend(title="band", fontsize=7, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
