"""PFD and charge pump: current pulses each reference cycle from the phase error."""

import numpy as np


def currents(pump, code):
    if not 0 <= code < len(pump.up_a) or len(pump.up_a) != len(pump.down_a):
        raise ValueError(f"pump code {code} not among {len(pump.up_a)} up and {len(pump.down_a)} down currents")
    up, down = pump.up_a[code], pump.down_a[code]
    if not (up > 0 and down > 0):
        raise ValueError(f"pump code {code} currents {up} and {down} A must be positive")
    return up, down


def skew(pump, code):
    """PFD timing skew that, with this code's mismatch, settles the loop at the measured offset."""
    up, down = currents(pump, code)
    leftover = (up - down) * pump.on_time_s
    balance = -leftover / (down if leftover > 0 else up)
    return pump.offset_s - balance


def pulses(error_s, up_a, down_a, on_time_s, skew_s, period_s):
    """(duration, current) pairs from the earlier edge: one source alone, then both for the reset pulse.

    Error is feedback minus reference, so a late feedback edge pumps up. Beyond a whole cycle the
    PFD keeps one source on.
    """
    error = error_s - skew_s
    alone = min(abs(error), period_s - on_time_s)
    first = up_a if error >= 0 else -down_a
    return [(alone, first), (on_time_s, up_a - down_a)]


def charge(error_s, up_a, down_a, on_time_s, skew_s, period_s):
    return sum(duration * current for duration, current in pulses(error_s, up_a, down_a, on_time_s, skew_s, period_s))


def noise_a2_hz(pump, f_ref, frequency_hz):
    """Output current noise density, white while both sources conduct, plus flicker."""
    duty = pump.on_time_s * f_ref
    return pump.noise_a2_hz * duty * (1 + pump.flicker_corner_hz / np.asarray(frequency_hz, dtype=float))
