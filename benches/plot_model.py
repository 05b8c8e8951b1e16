"""Closed-loop response at each corner, from the model bench's run folders.

Usage: python3 benches/plot_model.py MODEL_RUN_DIR... (each holds parameters.json, the first is the typical corner)

benches/jitter_budget.py draws the output phase noise by source from the same folders.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, loop, parameters  # noqa: E402
from model import oscillator as model_oscillator  # noqa: E402

PLOTS = ROOT / "doc" / "plots"


def lock_point(corner, calibrated):
    tuning = model_oscillator.Tuning(corner.oscillator, calibrated.band)
    return tuning.vctrl(corner.ratio * corner.f_ref)


def response(corners):
    frequency = np.logspace(4, 8, 400)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in corners:
        calibrated = calibration.calibrate(corner)
        closed = loop.closed_loop(
            loop.open_loop(corner, calibrated.band, calibrated.code, lock_point(corner, calibrated)), corner.ratio)
        gain = np.abs(closed(2j * np.pi * frequency)) / corner.ratio
        axis.semilogx(frequency, 20 * np.log10(gain),
                      label=f"{corner.name}, band {calibrated.band}, code {calibrated.code}")
    axis.axhline(-3, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("reference to output (dB)")
    axis.set_ylim(-30, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Closed-loop response (model, parameters from each corner's model bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "response.png")


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_model.py MODEL_RUN_DIR...")
    corners = [parameters.load(Path(folder) / "parameters.json") for folder in sys.argv[1:]]
    response(corners)


if __name__ == "__main__":
    main()
