"""Phase noise at the output from each device source, shaped by its closed-loop transfer."""

import control
import numpy as np

from measure import jitter
from model import loop, loop_filter, oscillator, pump

BOLTZMANN = 1.380649e-23
LOW_HZ, HIGH_HZ = 10e3, 100e6
MASH_ORDER = 3


def _response(system, frequency_hz):
    return system(2j * np.pi * frequency_hz)


def _interpolate(offset_hz, level_dbc_hz, frequency_hz):
    offset = np.asarray(offset_hz, dtype=float)
    level = np.asarray(level_dbc_hz, dtype=float)
    if offset.ndim != 1 or offset.shape != level.shape or len(offset) < 2:
        raise ValueError("oscillator noise needs matching offsets and levels")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(level))):
        raise ValueError("NaN or infinite point in the oscillator noise")
    if not np.all(np.diff(offset) > 0) or offset[0] <= 0:
        raise ValueError("oscillator noise offsets must be positive and increase")
    if frequency_hz[0] < offset[0] * (1 - 1e-9) or frequency_hz[-1] > offset[-1] * (1 + 1e-9):
        raise ValueError(f"oscillator noise {offset[0]} to {offset[-1]} Hz does not span the band")
    return np.interp(np.log10(frequency_hz), np.log10(offset), level)


def spectra(corner, band, code, vctrl, frequency_hz):
    """One-sided phase noise density in rad^2/Hz at the output for each source."""
    frequency = np.asarray(frequency_hz, dtype=float)
    tuning = oscillator.Tuning(corner.oscillator, band)
    lock_vctrl = tuning.vctrl(corner.ratio * corner.f_ref)
    loop_gain = loop.open_loop(corner, band, code, vctrl)
    error = control.feedback(1, loop_gain)
    tracking = loop.closed_loop(loop_gain, corner.ratio)
    gain = oscillator.transfer(
        tuning.gain(vctrl),
        oscillator.frozen_gain(corner.oscillator, tuning, vctrl, lock_vctrl),
        corner.oscillator.amplitude_bandwidth_hz)
    to_phase = 2 * np.pi * gain * control.tf([1], [1, 0]) * error
    load = corner.oscillator.vctrl_load_f
    divide = corner.output_divide ** 2
    kelvin = corner.temp + 273.15

    def through(system):
        return np.abs(_response(system, frequency)) ** 2 / divide

    level = _interpolate(corner.oscillator.noise_offset_hz, corner.oscillator.noise_dbc_hz, frequency)
    return {
        "oscillator": 2 * 10 ** (level / 10) * through(error),
        "pump": pump.noise_a2_hz(corner.pump, corner.f_ref, frequency)
        * through(loop_filter.impedance(corner.filter, load, 0) * to_phase),
        "r1": 4 * BOLTZMANN * kelvin * corner.filter.r1_ohm
        * through(loop_filter.impedance(corner.filter, load, 1) * to_phase),
        "r3": 4 * BOLTZMANN * kelvin * corner.filter.r3_ohm
        * through(loop_filter.impedance(corner.filter, load, 2) * to_phase),
        "reference": 2 * 10 ** (corner.reference_noise_dbc_hz / 10) * through(tracking),
        "divider": 2 * 10 ** (corner.divider_noise_dbc_hz / 10) * through(tracking),
    }


def jitter_s(corner, band, code, vctrl, points=801):
    """Rms jitter at the output from 10 kHz to 100 MHz, in all and from each source."""
    frequency = np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), points)
    carrier = corner.ratio * corner.f_ref / corner.output_divide
    parts = spectra(corner, band, code, vctrl, frequency)
    each = {
        name: jitter.integrated(frequency, 10 * np.log10(density / 2), carrier, LOW_HZ, HIGH_HZ)
        for name, density in parts.items()}
    total = sum(parts.values())
    return jitter.integrated(frequency, 10 * np.log10(total / 2), carrier, LOW_HZ, HIGH_HZ), each


def quantisation_rad2_hz(f_ref, ratio, frequency_hz, order=MASH_ORDER):
    """One-sided phase noise density at the divider's output from the modulator's quantisation, in rad^2/Hz.

    The ratio's error is (1 - z^-1)^order of a white error of 1/12 cycle^2, and the divider's edge moves by
    its running sum. In oscillator radians that is (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^(2 (order - 1))
    on both sidebands, twice that one-sided, and 1 / ratio^2 of it at the divider's output.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    if not (f_ref > 0 and ratio > 0 and order >= 1):
        raise ValueError(f"reference {f_ref} Hz, ratio {ratio} and order {order} must be positive")
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
        raise ValueError("offsets must be positive and finite")
    shaping = (2 * np.sin(np.pi * frequency / f_ref)) ** (2 * (order - 1))
    return 2 * (2 * np.pi) ** 2 / (12 * f_ref) * shaping / ratio ** 2


def quantisation(corner, band, code, vctrl, frequency_hz):
    """One-sided phase noise density at the output from the modulator with spread on, in rad^2/Hz."""
    frequency = np.asarray(frequency_hz, dtype=float)
    tracking = loop.closed_loop(loop.open_loop(corner, band, code, vctrl), corner.ratio)
    at_divider = quantisation_rad2_hz(corner.f_ref, corner.ratio, frequency)
    return at_divider * np.abs(_response(tracking, frequency)) ** 2 / corner.output_divide ** 2
