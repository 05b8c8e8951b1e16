"""Reference spur of a periodic control ripple, as narrowband FM of the oscillator."""

import numpy as np

POINTS_PER_PERIOD = 256


def _check(time, value, period, periods):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not (np.isfinite(period) and period > 0) or int(periods) != periods or periods < 1:
        raise ValueError(f"period {period} and {periods} periods")
    if time[-1] - time[0] < periods * period:
        raise ValueError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods of {period:.4g} s")
    return time, value


def _window(time, value, period, periods):
    """The last whole periods on a uniform grid, with the straight drift between their ends removed."""
    start = time[-1] - periods * period
    grid = start + np.arange(periods * POINTS_PER_PERIOD + 1) * period / POINTS_PER_PERIOD
    grid[-1] = min(grid[-1], time[-1])
    sampled = np.interp(grid, time, value)
    # a periodic ripple returns to its start after whole periods, so the change is the drift
    sampled = sampled - (sampled[-1] - sampled[0]) * (grid - grid[0]) / (grid[-1] - grid[0])
    return sampled[:-1]


def amplitude(time, value, frequency, periods=2):
    """Peak amplitude of the component at frequency over the last whole periods, in the value's unit."""
    period = 1 / frequency if frequency > 0 else float("nan")
    time, value = _check(time, value, period, periods)
    sampled = _window(time, value, period, periods)
    phase = 2 * np.pi * np.arange(len(sampled)) / POINTS_PER_PERIOD
    return float(2 * abs(np.mean(sampled * np.exp(-1j * phase))))


def periodic_error(time, value, period):
    """Largest difference between the last period and the one before, drift removed."""
    time, value = _check(time, value, period, 2)
    sampled = _window(time, value, period, 2)
    return float(np.max(np.abs(sampled[POINTS_PER_PERIOD:] - sampled[:POINTS_PER_PERIOD])))


def sideband_dbc(ripple_v, gain_hz_v, f_ref, divide):
    """Sideband at f_ref offset of an oscillator whose control has a sine of ripple_v peak, after divide."""
    if not (ripple_v >= 0 and gain_hz_v > 0 and f_ref > 0 and divide >= 1):
        raise ValueError(f"ripple {ripple_v} V, gain {gain_hz_v} Hz/V, f_ref {f_ref} Hz, divide {divide}")
    if ripple_v == 0:
        raise ValueError("no ripple, the spur has no level")
    # index of modulation Kvco A / f_ref, each sideband half of it
    return float(20 * np.log10(gain_hz_v * ripple_v / (2 * f_ref)) - 20 * np.log10(divide))


def spur_dbc(time, vctrl, gain_hz_v, f_ref, divide, periods=2):
    """Reference spur in dBc at the divided output from the control ripple's component at f_ref."""
    return sideband_dbc(amplitude(time, vctrl, f_ref, periods), gain_hz_v, f_ref, divide)
