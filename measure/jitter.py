"""Integrated jitter from a phase-noise curve."""

import numpy as np


def integrated(offset_hz, phase_noise_dbc_hz, carrier_hz, low_hz, high_hz):
    """Rms jitter in seconds of L(f) between low_hz and high_hz, log-log between the given points."""
    offset = np.asarray(offset_hz, dtype=float)
    level = np.asarray(phase_noise_dbc_hz, dtype=float)
    if offset.ndim != 1 or offset.shape != level.shape:
        raise ValueError("offsets and levels must be 1-D arrays of equal length")
    if len(offset) < 2:
        raise ValueError("fewer than two phase-noise points")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(level))):
        raise ValueError("NaN or infinite phase-noise point")
    if not np.all(offset > 0) or not np.all(np.diff(offset) > 0):
        raise ValueError("offsets must be positive and increase")
    if not (np.isfinite(carrier_hz) and carrier_hz > 0):
        raise ValueError(f"carrier {carrier_hz} Hz is not a frequency")
    if not 0 < low_hz < high_hz:
        raise ValueError(f"band {low_hz} to {high_hz} Hz is empty")
    if low_hz < offset[0] * (1 - 1e-9) or high_hz > offset[-1] * (1 + 1e-9):
        raise ValueError(f"band {low_hz} to {high_hz} Hz is outside the curve {offset[0]} to {offset[-1]} Hz")

    # Piecewise power law between points, integrated in closed form.
    edges = np.concatenate(([low_hz], offset[(offset > low_hz) & (offset < high_hz)], [high_hz]))
    log_level = np.interp(np.log10(edges), np.log10(offset), level)
    density = 2 * 10 ** (log_level / 10)
    total = 0.0
    for f0, f1, s0, s1 in zip(edges[:-1], edges[1:], density[:-1], density[1:]):
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return float(np.sqrt(total) / (2 * np.pi * carrier_hz))
