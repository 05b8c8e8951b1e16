"""Oscillator phase noise at 1 MHz from the carrier, an estimate from .noise and the ISF."""

import os
import sys
from pathlib import Path

# many small least-squares fits, faster on one thread
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from blocks import noise  # noqa: E402
from blocks.context import BenchError, Context  # noqa: E402
from measure import ngspice  # noqa: E402
from model import calibration  # noqa: E402

F_REF = 125e6
RATIO = 24
OFFSET = 1e6
# search runs, long enough to read the frequency within one count
SEARCH = 80e-9


def search(context):
    """Band that the search at vdd/2 keeps, MSB first, as the logic does it."""
    middle = 0.5 * context.vdd
    band, rows = 0, []
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        frequency, _ = noise.prerun(context, trial, middle, SEARCH, f"noise_search{bit}")
        rows.append(f"| {trial} | {frequency / 1e9:.4f} |")
        if calibration.count(frequency, RATIO, F_REF) >= calibration.THRESHOLD:
            band = trial
    return band, middle, rows


def main():
    # a chain of runs, which starts late in a whole run
    ngspice.QUEUE_CLASS = 0
    try:
        context = Context()
        band, vctrl, rows = search(context)
        found = noise.estimate(context, band, vctrl)
        floors = noise.reference_floor(context), noise.divider_floor(context)
    except (BenchError, ValueError, OSError) as problem:
        print(f"vconoise: {problem}", file=sys.stderr)
        return 1

    index = int(np.argmin(np.abs(np.log(np.array(found.offset_hz) / OFFSET))))
    if abs(found.offset_hz[index] / OFFSET - 1) > 1e-6:
        print(f"vconoise: no offset at {OFFSET:.3g} Hz", file=sys.stderr)
        return 1
    table = ["Oscillator phase noise of the schematic, an estimate from .noise at 16 phases and the ISF from kicks.",
             f"Band {band} at vctrl {vctrl:.3f} V, {found.frequency / 1e9:.4f} GHz, {context.corner}.", "",
             "| band | GHz at vdd/2 |", "|---|---|"] + rows + ["",
             "| offset Hz | total dBc/Hz | " + " | ".join(noise.GROUPS) + " |",
             "|---" * (len(noise.GROUPS) + 2) + "|"]
    for point, offset in enumerate(found.offset_hz):
        parts = " | ".join(f"{found.groups[name][point]:.1f}" for name in noise.GROUPS)
        table.append(f"| {offset:.3g} | {found.dbc_hz[point]:.1f} | {parts} |")
    (context.folder / "vconoise.md").write_text("\n".join(table) + "\n")

    print(f"pn_1mhz_dbc = {found.dbc_hz[index]:.2f}")
    for name in noise.GROUPS:
        print(f"pn_{name}_1mhz_dbc = {found.groups[name][index]:.2f}")
    for node, sensitivity in found.sensitivity.items():
        print(f"isf_{node}_rms = {sensitivity.rms:.4f}")
        print(f"isf_{node}_dc = {sensitivity.dc:.4f}")
    print(f"reference_floor_dbc = {floors[0]:.2f}")
    print(f"divider_floor_dbc = {floors[1]:.2f}")
    print(f"amplitude_tau_ns = {found.amplitude_tau * 1e9:.3f}")
    print(f"amplitude_ring_ns = {found.amplitude_ring * 1e9:.3f}")
    print(f"f_osc_ghz = {found.frequency / 1e9:.4f}")
    print(f"noise_band = {band}")
    print(f"cpu_minutes = {context.minutes:.2f}")
    print(f"vconoise: band {band}, {found.frequency / 1e9:.4f} GHz; every figure is an estimate from .noise "
          f"and the ISF on the schematic, {context.minutes:.1f} CPU minutes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
