"""The loop: sampled each reference cycle, and its continuous transfers."""

import control
import numpy as np
from scipy import optimize

from model import loop_filter, oscillator, pump


class Loop:
    """Pump pulse, then free evolution, each reference cycle, with the oscillator linear within a cycle.

    States are C1's voltage, the C2 node, vctrl, the amplitude loop's lagged vctrl and the oscillator's
    cycles since the start.
    """

    def __init__(self, corner, band, code):
        self.corner = corner
        self.period = 1 / corner.f_ref
        self.tuning = oscillator.Tuning(corner.oscillator, band)
        self.lock_vctrl = self.tuning.vctrl(corner.ratio * corner.f_ref)
        self.up, self.down = pump.currents(corner.pump, code)
        self.skew = pump.skew(corner.pump, code)
        self.filter_a, self.filter_b = loop_filter.state_equations(corner.filter, corner.oscillator.vctrl_load_f)
        self.pole = 2 * np.pi * corner.oscillator.amplitude_bandwidth_hz
        self.state = None
        self.divided = 0.0

    def frequency(self, state):
        lagged, vctrl = state[3], state[2]
        frozen = oscillator.frozen_gain(self.corner.oscillator, self.tuning, lagged, self.lock_vctrl)
        return self.tuning.frequency(lagged) + frozen * (vctrl - lagged)

    def equations(self, lagged):
        """A and B (pump current, constant one) linearised at the cycle's start."""
        settled = self.tuning.gain(lagged)
        frozen = oscillator.frozen_gain(self.corner.oscillator, self.tuning, lagged, self.lock_vctrl)
        a = np.zeros((5, 5))
        b = np.zeros((5, 2))
        a[:3, :3] = self.filter_a
        b[:3, 0] = self.filter_b[:, 0]
        a[3, 2], a[3, 3] = self.pole, -self.pole
        a[4, 2], a[4, 3] = frozen, settled - frozen
        b[4, 1] = self.tuning.frequency(lagged) - settled * lagged
        return a, b

    def start(self, vctrl, error_s):
        """Every filter node at vctrl, the feedback edge error_s after the reference edge."""
        state = np.array([vctrl, vctrl, vctrl, vctrl, 0.0])
        state[4] = -error_s * self.frequency(state)
        self.state = state
        self.divided = 0.0

    def error(self):
        """Feedback edge less reference edge, in seconds, at the reference edge the state has reached."""
        return (self.divided - self.state[4]) / self.frequency(self.state)

    def step(self, ratio):
        """Phase error at this reference edge, then the cycle that follows it."""
        state = self.state
        error = self.error()
        a, b = self.equations(state[3])
        elapsed = 0.0
        for duration, current in pump.pulses(
                error, self.up, self.down, self.corner.pump.on_time_s, self.skew, self.period):
            state = propagate(a, b, state, [current, 1.0], duration)
            elapsed += duration
        self.state = propagate(a, b, state, [0.0, 1.0], self.period - elapsed)
        self.divided += ratio
        return error


def propagate(a, b, state, inputs, duration):
    """State after duration with constant inputs, exact for the linear system."""
    size, width = b.shape
    block = np.zeros((size + width, size + width))
    block[:size, :size] = a
    block[:size, size:] = b
    step = exponential(block * duration)
    return step[:size, :size] @ state + step[:size, size:] @ np.asarray(inputs, dtype=float)


def exponential(matrix, terms=14):
    """Matrix exponential by scaling and squaring of a Taylor series.

    We avoid scipy's expm here because its per-call cost on these small matrices is tens of
    milliseconds under a threaded BLAS, and the loop calls it three times a cycle.
    """
    norm = np.max(np.sum(np.abs(matrix), axis=0))
    squarings = max(0, int(np.ceil(np.log2(norm / 0.25)))) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = term = np.eye(len(matrix))
    for k in range(1, terms):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def open_loop(corner, band, code, vctrl):
    """L(s) from reference phase to feedback phase, at a lock point vctrl."""
    tuning = oscillator.Tuning(corner.oscillator, band)
    lock_vctrl = tuning.vctrl(corner.ratio * corner.f_ref)
    up, down = pump.currents(corner.pump, code)
    impedance = loop_filter.impedance(corner.filter, corner.oscillator.vctrl_load_f)
    gain = oscillator.transfer(
        tuning.gain(vctrl),
        oscillator.frozen_gain(corner.oscillator, tuning, vctrl, lock_vctrl),
        corner.oscillator.amplitude_bandwidth_hz)
    integrator = control.tf([1], [1, 0])
    return 0.5 * (up + down) * impedance * gain * integrator / corner.ratio


def closed_loop(loop_gain, ratio):
    """Reference phase to oscillator phase."""
    return ratio * control.feedback(loop_gain, 1)


def _magnitude(system, frequency_hz):
    return np.abs(system(2j * np.pi * np.asarray(frequency_hz, dtype=float)))


def bandwidth_hz(closed, low_hz=1e3, high_hz=1e9):
    """-3 dB frequency of the closed loop against its DC gain."""
    dc = abs(control.dcgain(closed))
    grid = np.logspace(np.log10(low_hz), np.log10(high_hz), 4001)
    relative = _magnitude(closed, grid) / dc
    below = np.flatnonzero(relative < np.sqrt(0.5))
    if len(below) == 0 or below[0] == 0:
        raise ValueError("closed loop has no -3 dB point in the grid")
    k = below[0]
    return float(optimize.brentq(
        lambda f: _magnitude(closed, f) / dc - np.sqrt(0.5), grid[k - 1], grid[k], xtol=1e-3))


def peaking_db(closed, low_hz=1e3, high_hz=1e9):
    """Largest gain of the closed loop above its DC gain, 0 when it has none."""
    dc = abs(control.dcgain(closed))
    grid = np.logspace(np.log10(low_hz), np.log10(high_hz), 4001)
    relative = _magnitude(closed, grid) / dc
    k = int(np.argmax(relative))
    if k in (0, len(grid) - 1):
        return 0.0
    best = optimize.minimize_scalar(
        lambda x: -_magnitude(closed, 10 ** x) / dc,
        bounds=(np.log10(grid[k - 1]), np.log10(grid[k + 1])), method="bounded", options={"xatol": 1e-7})
    return float(max(0.0, 20 * np.log10(-best.fun)))
