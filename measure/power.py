"""Average supply power over a window."""

import numpy as np


def average_power(t, i, vdd, t0, t1):
    """Mean of vdd * i over [t0, t1], trapezoidal, with interpolated ends."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape:
        raise ValueError("t and i must be 1-D arrays of equal length")
    if len(t) < 2:
        raise ValueError("fewer than two samples")
    power = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape) * i
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(power))):
        raise ValueError("NaN or infinite sample")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time does not increase")
    if not t0 < t1:
        raise ValueError(f"window start {t0} not before end {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] outside data [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (t1 - t0))
