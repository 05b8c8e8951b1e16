"""Jitter budget by source at each corner, and the output phase noise by source at the corner with the most jitter.

Usage: python3 benches/jitter_budget.py MODEL_RUN_DIR... (each holds the model bench's parameters.json and
command.log, the first is the typical corner)

Each source's rms jitter is integrated from 10 kHz to 100 MHz at the 1.5 GHz output, spread off, and its share is
of the squared total, since the sources are independent and their powers add. The modulator's quantisation is
the source that spread on adds. The total must equal the jitter_ps that the bench printed from the same
parameters, to the digits that it printed.
"""

import dataclasses
import re
import sys
from pathlib import Path

import control
import matplotlib
import numpy as np
from scipy import signal

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import jitter  # noqa: E402
from model import calibration, loop, loop_filter, noise, parameters  # noqa: E402
from model import oscillator as model_oscillator  # noqa: E402
from model.mash import MODULUS, Mash111  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
POINTS = 801
# the model's names, in the order of the signal path
SOURCES = [
    ("reference", "reference buffer"),
    ("pump white", "pump, white"),
    ("pump flicker", "pump, flicker"),
    ("r1", "filter R1"),
    ("r3", "filter R3"),
    ("oscillator", "oscillator"),
    ("divider", "divider buffer"),
]
# the parts' root sum square against the total of their summed densities
SPLIT_TOLERANCE = 1e-3
# the sampled loop with the modulator at a constant ratio, a quarter of the way down the spread
SAMPLED_RATIO = 23.97
SETTLE_CYCLES = 2000
SAMPLED_CYCLES = 16384
SAMPLED_LOW_HZ = 100e3


@dataclasses.dataclass
class Budget:
    corner: parameters.Corner
    band: int
    code: int
    vctrl: float
    frequency: np.ndarray
    densities: dict
    jitter_s: dict
    total_s: float
    quantisation_s: float
    spread_low_vctrl: float
    spread_quantisation_s: list
    printed_ps: str
    bandwidth_hz: float
    filter_zeros_hz: list
    filter_poles_hz: list
    sampled_s: float
    sampled_formula_s: float


def printed_jitter_ps(folder):
    """The jitter_ps figure of the bench's log."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    found = re.findall(r"(?m)^jitter_ps = (\S+)\s*$", log.read_text())
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} jitter_ps lines")
    return found[0]


def integrate(frequency, density, carrier):
    return jitter.integrated(frequency, 10 * np.log10(density / 2), carrier, noise.LOW_HZ, noise.HIGH_HZ)


def read_corner(folder):
    corner = parameters.load(Path(folder) / "parameters.json")
    printed = printed_jitter_ps(folder)
    calibrated = calibration.calibrate(corner)
    if calibrated.failed:
        raise ValueError(f"calibration failed at {corner.name}, trials {calibrated.trials}")
    band, code = calibrated.band, calibrated.code
    tuning = model_oscillator.Tuning(corner.oscillator, band)
    vctrl = tuning.vctrl(corner.ratio * corner.f_ref)
    frequency = np.logspace(np.log10(noise.LOW_HZ), np.log10(noise.HIGH_HZ), POINTS)
    carrier = corner.ratio * corner.f_ref / corner.output_divide

    parts = noise.spectra(corner, band, code, vctrl, frequency)
    white_pump = dataclasses.replace(corner, pump=dataclasses.replace(corner.pump, flicker_corner_hz=0.0))
    white = noise.spectra(white_pump, band, code, vctrl, frequency)["pump"]
    densities = {name: parts[name] for name in ("reference", "r1", "r3", "oscillator", "divider")}
    densities["pump white"] = white
    densities["pump flicker"] = parts["pump"] - white
    if set(densities) != {name for name, _ in SOURCES}:
        raise ValueError(f"sources {sorted(densities)} do not match the budget's")

    total, _ = noise.jitter_s(corner, band, code, vctrl, POINTS)
    # as the bench prints it
    if f"{total * 1e12:.4g}" != printed:
        raise ValueError(f"{corner.name}: total {total * 1e12:.4f} ps, the bench printed jitter_ps = {printed}")
    each = {name: integrate(frequency, densities[name], carrier) for name, _ in SOURCES}
    summed = np.sqrt(sum(value ** 2 for value in each.values()))
    if abs(summed / total - 1) > SPLIT_TOLERANCE:
        raise ValueError(f"{corner.name}: parts add to {summed * 1e12:.4f} ps against {total * 1e12:.4f} ps")
    densities["quantisation"] = noise.quantisation(corner, band, code, vctrl, frequency)
    quantisation = integrate(frequency, densities["quantisation"], carrier)
    # along the triangle, down to its bottom or to the lowest point of the band's measured curve
    bottom = max((1 - calibration.SPREAD_FRACTION) * corner.ratio * corner.f_ref, tuning.frequency(tuning.low))
    low = tuning.vctrl(bottom)
    spread = [integrate(frequency, noise.quantisation(corner, band, code, point, frequency), carrier)
              for point in np.linspace(low, vctrl, 9)]
    bandwidth = loop.bandwidth_hz(loop.closed_loop(loop.open_loop(corner, band, code, vctrl), corner.ratio))
    impedance = loop_filter.impedance(corner.filter, corner.oscillator.vctrl_load_f)
    zeros, poles = (finite_hz(roots) for roots in (control.zeros(impedance), control.poles(impedance)))
    sampled, formula = sampled_quantisation_s(corner, band, code)
    return Budget(corner, band, code, vctrl, frequency, densities, each, total, quantisation, low, spread, printed,
                  bandwidth, zeros, poles, sampled, formula)


def finite_hz(roots):
    """Frequencies of the roots, leaving out the integrator's pole and the numerical zero far above the band."""
    return sorted(float(abs(root)) / (2 * np.pi) for root in roots if 1 < abs(root) / (2 * np.pi) < 1e12)


def sampled_quantisation_s(corner, band, code):
    """Rms jitter of the sampled loop and of the formula, from 100 kHz to half the reference.

    The sampled loop runs the modulator at a constant ratio through the pump's pulses, with their mismatch, so
    it also holds what the linear transfer leaves out.
    """
    fraction = round((SAMPLED_RATIO - 23) * MODULUS)
    simulated = loop.Loop(corner, band, code)
    simulated.start(simulated.lock_vctrl, corner.pump.offset_s)
    mash = Mash111()
    cycles = []
    for cycle in range(SETTLE_CYCLES + SAMPLED_CYCLES):
        if cycle >= SETTLE_CYCLES:
            cycles.append(simulated.state[4])
        simulated.step(16 + mash.step(True, fraction))
    count = np.arange(SAMPLED_CYCLES)
    ramp = np.polyfit(count, cycles, 1)
    phase = 2 * np.pi * (np.array(cycles) - np.polyval(ramp, count)) / corner.output_divide
    frequency, density = signal.welch(phase, fs=corner.f_ref, nperseg=4096, detrend="linear")
    half = corner.f_ref / 2
    carrier = corner.ratio * corner.f_ref / corner.output_divide
    inside = (frequency >= SAMPLED_LOW_HZ) & (frequency <= half)
    sampled = float(np.sqrt(np.trapezoid(density[inside], frequency[inside])) / (2 * np.pi * carrier))

    vctrl = model_oscillator.Tuning(corner.oscillator, band).vctrl((23 + fraction / MODULUS) * corner.f_ref)
    grid = np.logspace(np.log10(SAMPLED_LOW_HZ), np.log10(half), POINTS)
    formula = noise.quantisation(corner, band, code, vctrl, grid)
    return sampled, jitter.integrated(grid, 10 * np.log10(formula / 2), carrier, SAMPLED_LOW_HZ, half)


def row(label, cells):
    """One line of the table, each cell a figure in ps and a share in % or blank."""
    return f"{label:<28}" + "".join(f"{figure:>10}{share:>9}" for figure, share in cells)


def table(budgets):
    head = row("source", [(f"{budget.corner.name} ps", f"{budget.corner.name} %") for budget in budgets])
    lines = [head, "-" * len(head)]
    for key, label in SOURCES:
        lines.append(row(label, [(f"{budget.jitter_s[key] * 1e12:.4f}",
                                  f"{100 * (budget.jitter_s[key] / budget.total_s) ** 2:.1f}") for budget in budgets]))
    lines += [
        row("total, spread off", [(f"{budget.total_s * 1e12:.4f}", "100.0") for budget in budgets]),
        row("  jitter_ps of the bench", [(budget.printed_ps, "") for budget in budgets]),
        row("quantisation, spread on", [(f"{budget.quantisation_s * 1e12:.4f}", "") for budget in budgets]),
        row("  largest along the spread",
            [(f"{max(budget.spread_quantisation_s) * 1e12:.4f}", "") for budget in budgets]),
        row("total, spread on",
            [(f"{np.hypot(budget.total_s, budget.quantisation_s) * 1e12:.4f}", "") for budget in budgets]),
        "",
        f"quantisation at a ratio of {SAMPLED_RATIO}, {SAMPLED_LOW_HZ / 1e3:.0f} kHz to half the reference, "
        f"{SAMPLED_CYCLES} cycles",
        row("  formula", [(f"{budget.sampled_formula_s * 1e12:.4f}", "") for budget in budgets]),
        row("  sampled loop", [(f"{budget.sampled_s * 1e12:.4f}", "") for budget in budgets]),
        "",
        "rms jitter from 10 kHz to 100 MHz at 1.5 GHz; share of the squared total, spread off",
    ]
    for budget in budgets:
        spread = budget.spread_quantisation_s
        lines.append(f"{budget.corner.name}: band {budget.band}, pump code {budget.code}, lock point "
                     f"{budget.vctrl:.4f} V, bandwidth {budget.bandwidth_hz / 1e6:.3f} MHz, reset pulse "
                     f"{budget.corner.pump.on_time_s * 1e12:.0f} ps, filter zero "
                     + ", ".join(f"{zero / 1e6:.3g}" for zero in budget.filter_zeros_hz) + " MHz, poles "
                     + ", ".join(f"{pole / 1e6:.3g}" for pole in budget.filter_poles_hz) + " MHz")
        lines.append(f"{'':>4}quantisation {spread[0] * 1e12:.4f} to {spread[-1] * 1e12:.4f} ps "
                     f"from {budget.spread_low_vctrl:.4f} V to the lock point")
    return "\n".join(lines)


def phase_noise(worst):
    """Output phase noise of each source, and the quantisation with spread on, at one corner."""
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    frequency = worst.frequency
    for key, label in SOURCES:
        # the divider's floor lies on the reference's
        style = ":" if key == "divider" else "-"
        axis.semilogx(frequency, 10 * np.log10(worst.densities[key] / 2), label=label, linewidth=1, linestyle=style)
    total = sum(worst.densities[key] for key, _ in SOURCES)
    axis.semilogx(frequency, 10 * np.log10(total / 2), color="black", label="total, spread off")
    axis.semilogx(frequency, 10 * np.log10(worst.densities["quantisation"] / 2), color="black", linestyle="--",
                  linewidth=1, label="quantisation, spread on")
    axis.set_ylim(-180, -90)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 1.5 GHz (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    axis.set_title(f"Output phase noise by source at {worst.corner.name}, the corner with the most jitter\n"
                   "(model, an estimate from device noise)", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "phase_noise.png")


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: jitter_budget.py MODEL_RUN_DIR...")
    try:
        budgets = [read_corner(folder) for folder in sys.argv[1:]]
    except (ValueError, OSError) as problem:
        sys.exit(f"jitter_budget: {problem}")
    print(table(budgets))
    worst = max(budgets, key=lambda budget: budget.total_s)
    phase_noise(worst)
    print(f"phase noise by source drawn at {worst.corner.name} in {PLOTS / 'phase_noise.png'}")


if __name__ == "__main__":
    main()
