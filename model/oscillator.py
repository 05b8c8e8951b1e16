"""Oscillator: tuning curve of a band, its gain, and its transfer through the amplitude loop."""

import math

import control
import numpy as np
from scipy import interpolate, optimize


class Tuning:
    """Settled frequency against vctrl of one band.

    Bands other than the measured one are taken as its curve moved by the difference of their
    frequencies at vdd/2, since at lock the slope is the varactor's and hardly depends on the band.
    """

    def __init__(self, oscillator, band):
        voltage = np.asarray(oscillator.tuning_v, dtype=float)
        frequency = np.asarray(oscillator.tuning_hz, dtype=float)
        bands = np.array([math.nan if f is None else f for f in oscillator.band_hz], dtype=float)
        if voltage.ndim != 1 or voltage.shape != frequency.shape or len(voltage) < 5:
            raise ValueError("tuning curve needs at least 5 points of vctrl and frequency")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(frequency))):
            raise ValueError("NaN or infinite point on the tuning curve")
        if not np.all(np.diff(voltage) > 0):
            raise ValueError("tuning vctrl does not increase")
        if not np.all(np.diff(frequency) > 0):
            raise ValueError("tuning frequency does not rise with vctrl")
        if bands.shape != (16,):
            raise ValueError("band_hz needs 16 entries")
        if not 0 <= band < 16 or not 0 <= oscillator.band < 16:
            raise ValueError(f"band {band} is not 0..15")
        for used in (band, oscillator.band):
            if not (np.isfinite(bands[used]) and bands[used] > 0):
                raise ValueError(f"band {used} has no frequency")

        self.band = band
        self.offset = bands[band] - bands[oscillator.band]
        self.curve = interpolate.CubicSpline(voltage, frequency + self.offset, extrapolate=False)
        self.slope = self.curve.derivative()
        if not np.all(self.slope(np.linspace(voltage[0], voltage[-1], 201)) > 0):
            raise ValueError("tuning curve is not monotonic between its points")
        self.low, self.high = voltage[0], voltage[-1]
        self.shift_hz = oscillator.shift_hz + self.offset

    def frequency(self, vctrl):
        """Settled frequency, straight on beyond the measured points."""
        inside = min(max(vctrl, self.low), self.high)
        return float(self.curve(inside) + self.slope(inside) * (vctrl - inside))

    def gain(self, vctrl):
        inside = min(max(vctrl, self.low), self.high)
        return float(self.slope(inside))

    def vctrl(self, frequency_hz):
        """vctrl that settles at frequency_hz, within the measured points."""
        if not self.curve(self.low) <= frequency_hz <= self.curve(self.high):
            raise ValueError(
                f"{frequency_hz / 1e9:.4f} GHz is outside band {self.band}'s curve "
                f"{self.curve(self.low) / 1e9:.4f} to {self.curve(self.high) / 1e9:.4f} GHz")
        return float(optimize.brentq(lambda v: self.curve(v) - frequency_hz, self.low, self.high, xtol=1e-9))


def frozen_gain(oscillator, tuning, vctrl, lock_vctrl):
    """Gain with vbias frozen, scaled from the lock point by the settled slope."""
    return oscillator.gain_frozen_hz_v * tuning.gain(vctrl) / tuning.gain(lock_vctrl)


def transfer(settled_hz_v, frozen_hz_v, amplitude_bandwidth_hz):
    """Kv(s) in Hz/V: the settled gain at DC, the frozen gain above the amplitude loop's bandwidth."""
    if not (settled_hz_v > 0 and frozen_hz_v > 0 and amplitude_bandwidth_hz > 0):
        raise ValueError("oscillator gains and amplitude bandwidth must be positive")
    pole = 2 * np.pi * amplitude_bandwidth_hz
    zero = pole * settled_hz_v / frozen_hz_v
    return settled_hz_v * control.tf([1 / zero, 1], [1 / pole, 1])
