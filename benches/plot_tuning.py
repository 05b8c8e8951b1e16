"""Tuning curves from a bank run: the 16 bands against vctrl from tuning.csv and bands.csv, and the lock run's band
against vtrack from tracking.csv.

Usage: python3 benches/plot_tuning.py RUN_DIR [OUT_PNG]
RUN_DIR is the bank bench's $SIGNOFF_DIR of one corner.
"""

import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BANDS = 16
REACH_ROWS = ("tracking_reach_below", "tracking_reach_above")


def rows(path):
    if not path.exists():
        sys.exit(f"missing {path}")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def reach_limits():
    """The reach rows' limits in MHz, below and above, from the configuration."""
    with open(ROOT / "signoff" / "pll.toml", "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    missing = [name for name in REACH_ROWS if name not in specs or "min" not in specs[name]]
    if missing:
        sys.exit(f"signoff/pll.toml has no min for {', '.join(missing)}")
    return [float(specs[name]["min"]) for name in REACH_ROWS]


def tracking_curve(path):
    """Band, vctrl, vtrack's centre and the points (vtrack, f in GHz) of the tracking run."""
    table = rows(path)
    track = [row for row in table if row["hold"] == "track"]
    if not track:
        sys.exit(f"{path}: no tracking holds")
    vctrl = {row["vctrl_v"] for row in track}
    bands = {row["band"] for row in table}
    if len(vctrl) != 1 or len(bands) != 1:
        sys.exit(f"{path}: tracking holds at more than one vctrl or band")
    centre = [row for row in table if row["hold"] != "track" and row["vctrl_v"] in vctrl]
    if len(centre) != 1:
        sys.exit(f"{path}: {len(centre)} readings at vtrack's centre, not one")
    points = sorted((float(row["vtrack_v"]), float(row["f_ghz"])) for row in track + centre)
    return int(bands.pop()), float(vctrl.pop()), float(centre[0]["vtrack_v"]), points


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
    band, vmid, centre, points = tracking_curve(run / "tracking.csv")
    below, above = reach_limits()
    corner = run.name

    fig, (ax, track) = plt.subplots(1, 2, figsize=(11, 4.5), dpi=80)
    for b in range(BANDS):
        vctrl, f = zip(*sorted(curves[b]))
        ax.plot(vctrl, f, marker="o", markersize=3, color=plt.cm.viridis(b / (BANDS - 1)),
                label=f"{b}" if b in (0, 5, 10, 15) else None)
        if lock[b]["vctrl_lock_v"]:
            ax.plot(float(lock[b]["vctrl_lock_v"]), 3.0, marker="x", color="k", markersize=5,
                    label="lock point" if b == min(n for n in lock if lock[n]["vctrl_lock_v"]) else None)
    ax.axhspan(2.925, 3.075, color="0.85", zorder=0, label="2.925 to 3.075 GHz")
    ax.axhline(3.0, color="0.5", linewidth=0.8)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("settled frequency (GHz)")
    ax.set_title(f"Bands against vctrl, vtrack {centre:.2f} V, {corner}")
    ax.legend(title="band", fontsize=7, loc="upper left")
    ax.grid(alpha=0.3)

    f_centre = dict(points)[centre]
    vtrack, f = zip(*points)
    track.plot(vtrack, [(x - f_centre) * 1e3 for x in f], marker="o", markersize=4, color="C3",
               label=f"band {band}, vctrl {vmid:.2f} V")
    track.axhline(-below, color="0.4", linestyle="--", linewidth=0.8)
    track.axhline(above, color="0.4", linestyle="--", linewidth=0.8, label=f"reach rows, -{below:g} and +{above:g} MHz")
    track.axhline(0.0, color="0.5", linewidth=0.8)
    track.axvline(centre, color="0.5", linewidth=0.8)
    track.set_xlabel("vtrack (V)")
    track.set_ylabel(f"frequency from {f_centre:.4f} GHz at the centre (MHz)")
    track.set_title(f"Tracking curve, {corner}")
    track.legend(fontsize=7, loc="best")
    track.grid(alpha=0.3)
    fig.suptitle("Oscillator tuning, bank bench, drawn core extracted", fontsize=10)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
