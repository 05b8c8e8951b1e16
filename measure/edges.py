"""Threshold crossings, periods and phase error of edge trains."""

import numpy as np


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if len(t) < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite sample")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time does not increase")
    return t, v


def _times(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{what} must be a 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"NaN or infinite value in {what}")
    if not np.all(np.diff(values) > 0):
        raise ValueError(f"{what} do not increase")
    return values


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linear between samples."""
    t, v = _waveform(t, v)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    if edge == "rise":
        index = np.flatnonzero(rise)
    elif edge == "fall":
        index = np.flatnonzero(fall)
    else:
        index = np.flatnonzero(rise | fall)
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(t, v, level, skip=0):
    """Mean period and each period from rising crossings, after skipping the first few."""
    if skip < 0:
        raise ValueError("skip must not be negative")
    rising = crossings(t, v, level, "rise")[skip:]
    if len(rising) < 2:
        raise ValueError(f"{len(rising)} rising crossings of {level} after skipping {skip}, need 2")
    periods = np.diff(rising)
    return float(np.mean(periods)), periods


def frequency(t, v, level, skip=0):
    return 1.0 / period(t, v, level, skip)[0]


def phase_error(ref_times, fb_times):
    """fb - ref for each reference edge with a feedback edge within half a reference period."""
    ref = _times(ref_times, "reference edges")
    fb = _times(fb_times, "feedback edges")
    if len(ref) < 2:
        raise ValueError("need two reference edges to know the reference period")
    if len(fb) == 0:
        raise ValueError("no feedback edges")
    half = 0.5 * np.median(np.diff(ref))
    after = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    error_after = fb[after] - ref
    error_before = fb[before] - ref
    error = np.where(np.abs(error_before) < np.abs(error_after), error_before, error_after)
    paired = error[np.abs(error) < half]
    if len(paired) == 0:
        raise ValueError("no feedback edge within half a reference period of any reference edge")
    return paired


def worst(values):
    """Value of largest magnitude, sign kept, first one on a tie."""
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("NaN or infinite value")
    return float(values[np.argmax(np.abs(values))])
