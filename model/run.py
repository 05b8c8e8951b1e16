"""Figures of the model at one corner."""

import numpy as np

from measure import spread
from model import calibration, divider, loop, noise, oscillator, startup

TARGET_BANDWIDTH_HZ = 2e6
RBW_HZ = 100e3


def reach_hz(corner, calibrated):
    """(below, above): how far from its frequency at vdd/2 the chosen band may have to lock.

    The search leaves the band within half a step and one count of the target at vdd/2, with spread
    off. Down-spread moves the lock point the whole spread below the target, and the temperature
    drift after calibration adds to either side.
    """
    bands = corner.oscillator.band_hz
    neighbours = [bands[b] for b in (calibrated.band - 1, calibrated.band + 1) if 0 <= b < 16 and bands[b] is not None]
    if not neighbours:
        raise ValueError(f"no neighbour of band {calibrated.band} was run, so its step is not known")
    half_step = 0.5 * max(abs(bands[calibrated.band] - f) for f in neighbours)
    one_count = corner.ratio * corner.f_ref / calibration.COUNT_CYCLES
    spread_hz = calibration.SPREAD_FRACTION * corner.ratio * corner.f_ref
    above = half_step + one_count + corner.oscillator.drift_hz
    return above + spread_hz, above


def reach_margin_hz(corner, calibrated):
    """Least room left between that reach and the ends of the band's measured curve (negative: short)."""
    tuning = oscillator.Tuning(corner.oscillator, calibrated.band)
    centre = tuning.frequency(0.5 * corner.vdd)
    below, above = reach_hz(corner, calibrated)
    return min(centre - below - tuning.frequency(tuning.low), tuning.frequency(tuning.high) - centre - above)


def operating_points(corner, calibrated):
    """vctrl at the lock point, then across the reach, within the band's measured curve."""
    tuning = oscillator.Tuning(corner.oscillator, calibrated.band)
    target = corner.ratio * corner.f_ref
    centre = tuning.frequency(0.5 * corner.vdd)
    below, above = reach_hz(corner, calibrated)
    low, high = tuning.frequency(tuning.low), tuning.frequency(tuning.high)
    frequencies = np.clip(centre + np.linspace(-below, above, 9), low, high)
    return [tuning.vctrl(target)] + [tuning.vctrl(f) for f in frequencies]


def loop_figures(corner, calibrated):
    """(vctrl, bandwidth, peaking) at each operating point."""
    rows = []
    for vctrl in operating_points(corner, calibrated):
        closed = loop.closed_loop(loop.open_loop(corner, calibrated.band, calibrated.code, vctrl), corner.ratio)
        rows.append((vctrl, loop.bandwidth_hz(closed), loop.peaking_db(closed)))
    return rows


def peak_reduction_db(corner, calibrated, settle_periods=1, periods=2):
    """Spread on from the top of the triangle at the lock point, excess output phase over whole periods."""
    simulated = loop.Loop(corner, calibrated.band, calibrated.code)
    simulated.start(simulated.lock_vctrl, corner.pump.offset_s)
    ratios = divider.Divider(spread=True)
    phase = []
    for cycle in range((settle_periods + periods) * divider.SPREAD_CYCLES):
        if cycle >= settle_periods * divider.SPREAD_CYCLES:
            phase.append(2 * np.pi * (simulated.state[4] - corner.ratio * cycle) / corner.output_divide)
        simulated.step(ratios.next_ratio())
    return spread.peak_reduction_db(np.array(phase), corner.f_ref, RBW_HZ)


def step_response(corner, phase_step_s=150e-12, cycles=64, vctrl=None, band=None, code=None):
    """Phase error, feedback minus reference in seconds, at each reference edge after a preset start.

    By default the band and code are the calibration's and vctrl is their lock point.
    """
    if band is None or code is None:
        calibrated = calibration.calibrate(corner)
        band = calibrated.band if band is None else band
        code = calibrated.code if code is None else code
    simulated = loop.Loop(corner, band, code)
    simulated.start(simulated.lock_vctrl if vctrl is None else vctrl, phase_step_s)
    return np.array([simulated.step(corner.ratio) for _ in range(cycles)])


def report(corner):
    calibrated = calibration.calibrate(corner)
    if calibrated.failed:
        raise RuntimeError(f"calibration failed at {corner.name}, trials {calibrated.trials}")
    rows = loop_figures(corner, calibrated)
    bandwidth = max((row[1] for row in rows), key=lambda value: abs(value - TARGET_BANDWIDTH_HZ))
    peaking = max(row[2] for row in rows)
    jitter, parts = noise.jitter_s(corner, calibrated.band, calibrated.code, rows[0][0])
    figures = {
        "lock_time_us": startup.lock_time_s(corner, calibrated) * 1e6,
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "jitter_ps": jitter * 1e12,
        "peak_reduction_db": peak_reduction_db(corner, calibrated),
    }
    return {"figures": figures, "calibration": calibrated, "operating_points": rows,
            "reach_margin_mhz": reach_margin_hz(corner, calibrated) / 1e6,
            "jitter_parts_ps": {name: value * 1e12 for name, value in parts.items()}}


def figures(corner):
    return report(corner)["figures"]
