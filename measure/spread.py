"""Spread profile and spectral peak reduction."""

import numpy as np
from scipy import signal


def _edges(edge_times):
    times = np.asarray(edge_times, dtype=float)
    if times.ndim != 1:
        raise ValueError("edge times must be a 1-D array")
    if len(times) < 3:
        raise ValueError(f"{len(times)} edges, need 3")
    if not np.all(np.isfinite(times)):
        raise ValueError("NaN or infinite edge time")
    if not np.all(np.diff(times) > 0):
        raise ValueError("edge times do not increase")
    return times


def instantaneous_frequency(edge_times):
    """Frequency of each period between successive edges, at the period's midpoint."""
    times = _edges(edge_times)
    return 0.5 * (times[1:] + times[:-1]), 1.0 / np.diff(times)


def excess_phase(edge_times, carrier_hz, sample_rate_hz):
    """Phase in radians against a carrier that starts with the first edge, sampled uniformly between the edges."""
    times = _edges(edge_times)
    if not (np.isfinite(carrier_hz) and carrier_hz > 0):
        raise ValueError(f"carrier {carrier_hz} Hz is not a frequency")
    if not (np.isfinite(sample_rate_hz) and sample_rate_hz > 0):
        raise ValueError(f"sample rate {sample_rate_hz} Hz is not a frequency")
    elapsed = times - times[0]
    phase = 2 * np.pi * (np.arange(len(times)) - carrier_hz * elapsed)
    samples = np.arange(0.0, elapsed[-1], 1.0 / sample_rate_hz)
    return times[0] + samples, np.interp(samples, elapsed, phase)


def _filter(offset_hz, rbw_hz, shape):
    if shape == "gaussian":
        return np.exp(-np.log(2) * (2 * offset_hz / rbw_hz) ** 2)
    if shape == "rectangular":
        return (np.abs(offset_hz) <= 0.5 * rbw_hz).astype(float)
    raise ValueError(f"filter must be gaussian or rectangular, not {shape!r}")


def peak_reduction_db(excess_phase_rad, sample_rate_hz, rbw_hz, shape="gaussian", oversample=16):
    """Highest peak of a swept analyser with a filter of rbw_hz at -3 dB, in dB below the unspread carrier.

    The samples must span whole modulation periods, so the record repeats and its spectrum is a set of
    lines. The mean frequency offset is removed first.
    """
    phase = np.asarray(excess_phase_rad, dtype=float)
    if phase.ndim != 1:
        raise ValueError("excess phase must be a 1-D array")
    if len(phase) < 16:
        raise ValueError(f"{len(phase)} phase samples, need 16")
    if not np.all(np.isfinite(phase)):
        raise ValueError("NaN or infinite phase sample")
    if not (np.isfinite(sample_rate_hz) and sample_rate_hz > 0):
        raise ValueError(f"sample rate {sample_rate_hz} Hz is not a frequency")
    if not (np.isfinite(rbw_hz) and rbw_hz > 0):
        raise ValueError(f"resolution bandwidth {rbw_hz} Hz is not a frequency")
    count = len(phase)
    spacing = sample_rate_hz / count
    if spacing > 0.5 * rbw_hz:
        raise ValueError(f"record of {count} samples resolves {spacing:.4g} Hz, too coarse for {rbw_hz} Hz")
    _filter(0.0, rbw_hz, shape)

    # Mean frequency, with the step across the wrap taken as the mean of its neighbours.
    steps = np.diff(phase)
    wrap = 0.5 * (steps[0] + steps[-1])
    mean_step = (np.sum(steps) + wrap) / count
    periodic = phase - mean_step * np.arange(count)
    lines = np.abs(np.fft.fft(np.exp(1j * periodic)) / count) ** 2
    lines = np.fft.fftshift(lines)

    # Analyser sweep as the line powers convolved with the filter's power response.
    fine = np.zeros(count * oversample)
    fine[::oversample] = lines
    step = spacing / oversample
    half = min(int(np.ceil(4 * rbw_hz / step)), len(fine) - 1)
    kernel = _filter(np.arange(-half, half + 1) * step, rbw_hz, shape)
    sweep = signal.fftconvolve(np.concatenate((fine[-half:], fine, fine[:half])), kernel, mode="valid")
    return float(10 * np.log10(np.sum(lines) / np.max(sweep)))
