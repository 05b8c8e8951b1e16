import math

import numpy as np
import pytest

from benches import amploop
from benches.blocks.context import BenchError

# the bench's .ac sweep, 40 points a decade from 100 kHz to 3 GHz
SWEEP = 10 ** np.arange(5, math.log10(3e9) + 1e-9, 1 / 40)


def first_order_plus_pole(dc, pole_hz, tau):
    """Envelope gain -1, a detector of gain dc with one pole, and the envelope's pole frequency."""
    response = dc / (1 + 1j * SWEEP / pole_hz)
    return -1.0, response, 1 / (2 * math.pi * tau)


def closed_form(dc, pole_hz, second_hz):
    """Crossover of dc / ((1 + jf/p1)(1 + jf/p2)), its phase margin, and the closed loop's 3 dB frequency."""
    square, linear = 1 / (pole_hz * second_hz) ** 2, 1 / pole_hz ** 2 + 1 / second_hz ** 2
    crossover = math.sqrt((-linear + math.sqrt(linear ** 2 - 4 * square * (1 - dc * dc))) / (2 * square))
    margin = 180 - math.degrees(math.atan(crossover / pole_hz) + math.atan(crossover / second_hz))
    # closed loop dc / (s^2 / (w1 w2) + s (1/w1 + 1/w2) + 1 + dc), its magnitude down by sqrt(2)
    total = 1 + dc
    roots = np.roots([square, (1 / pole_hz + 1 / second_hz) ** 2 - 2 * total / (pole_hz * second_hz), -total ** 2])
    bandwidth = math.sqrt(max(roots.real))
    return crossover, margin, bandwidth


@pytest.mark.parametrize("dc, pole_hz, tau", [(100.0, 1e6, 0.5e-9), (30.0, 2e6, 2e-9), (300.0, 0.3e6, 1e-9)])
def test_loop_figures_in_closed_form(dc, pole_hz, tau):
    gain, response, second_hz = first_order_plus_pole(dc, pole_hz, tau)
    crossover, margin, bandwidth = amploop.loop_figures(gain, tau, SWEEP, response)
    expected = closed_form(dc, pole_hz, second_hz)
    assert crossover == pytest.approx(expected[0], rel=0.01)
    assert margin == pytest.approx(expected[1], abs=0.5)
    # the 3 dB point is the first sweep point past it
    assert expected[2] <= bandwidth < expected[2] * 10 ** (1 / 40)


def test_loop_figures_known_numbers():
    gain, response, second_hz = first_order_plus_pole(100.0, 1e6, 0.5e-9)
    crossover, margin, _ = amploop.loop_figures(gain, 0.5e-9, SWEEP, response)
    # 100 MHz less the envelope pole's share, 90 degrees from the detector and 17 from the envelope
    assert crossover == pytest.approx(95.3e6, rel=0.01)
    assert margin == pytest.approx(73.9, abs=0.5)


def test_loop_figures_slower_envelope_lowers_the_margin():
    gain, response, _ = first_order_plus_pole(100.0, 1e6, 0.5e-9)
    _, fast, _ = amploop.loop_figures(gain, 0.5e-9, SWEEP, response)
    _, slow, _ = amploop.loop_figures(gain, 1e-9, SWEEP, response)
    assert fast - slow > 10


def test_loop_figures_gain_scales_crossover():
    gain, response, _ = first_order_plus_pole(100.0, 1e6, 0.1e-9)
    low = amploop.loop_figures(gain, 0.1e-9, SWEEP, response)[0]
    high = amploop.loop_figures(2 * gain, 0.1e-9, SWEEP, response)[0]
    assert high / low == pytest.approx(2.0, rel=0.02)


def test_loop_figures_positive_feedback_raises():
    gain, response, _ = first_order_plus_pole(100.0, 1e6, 0.5e-9)
    with pytest.raises(BenchError):
        amploop.loop_figures(-gain, 0.5e-9, SWEEP, response)
    with pytest.raises(BenchError):
        amploop.loop_figures(gain, 0.5e-9, SWEEP, -response)


def test_loop_figures_no_crossing_raises():
    gain, response, _ = first_order_plus_pole(0.5, 1e6, 0.5e-9)
    with pytest.raises(BenchError):
        amploop.loop_figures(gain, 0.5e-9, SWEEP, response)


# envelope

CARRIER = 3e9


def carrier_and_wave(amplitude, stop=20e-9, points=100):
    time = np.arange(0, stop, 1 / (CARRIER * points))
    carrier = 0.4 * np.sin(2 * np.pi * CARRIER * time)
    wave = 0.55 + amplitude(time) * np.sin(2 * np.pi * CARRIER * time + 0.3)
    return time, wave, carrier


def test_envelope_follows_a_ramp():
    ramp = lambda t: 0.1 + 0.1 * t / 20e-9
    time, wave, carrier = carrier_and_wave(ramp)
    centres, swing = amploop.envelope(time, wave, carrier, 2e-9, 18e-9)
    assert len(centres) == 48
    assert np.all((centres > 2e-9) & (centres < 18e-9))
    np.testing.assert_allclose(swing, ramp(centres), rtol=0.005)


def test_envelope_of_a_step_in_both_directions():
    for before, after in [(0.1, 0.2), (0.2, 0.1)]:
        time, wave, carrier = carrier_and_wave(lambda t: np.where(t < 10e-9, before, after))
        centres, swing = amploop.envelope(time, wave, carrier, 1e-9, 19e-9)
        assert np.mean(swing[centres < 9e-9]) == pytest.approx(before, rel=0.003)
        assert np.mean(swing[centres > 11e-9]) == pytest.approx(after, rel=0.003)


def test_envelope_too_few_cycles_raises():
    time, wave, carrier = carrier_and_wave(lambda t: 0.1 + 0 * t)
    with pytest.raises(BenchError):
        amploop.envelope(time, wave, carrier, 2e-9, 4e-9)


def test_envelope_coarse_samples_raise():
    time, wave, carrier = carrier_and_wave(lambda t: 0.1 + 0 * t, points=8)
    with pytest.raises(BenchError):
        amploop.envelope(time, wave, carrier, 2e-9, 18e-9)


# frequency

def test_frequency_reads_the_last_window():
    time = np.arange(0, 60e-9, 2e-12)
    f = np.where(time < 30e-9, 2.9e9, 3.1e9)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(time))))
    wave = 0.3 * np.sin(2 * np.pi * phase)
    assert amploop.frequency(time, wave, 28e-9) == pytest.approx(2.9e9, rel=1e-4)
    assert amploop.frequency(time, wave, 55e-9) == pytest.approx(3.1e9, rel=1e-4)


def test_frequency_of_a_flat_wave_raises():
    time = np.arange(0, 60e-9, 2e-12)
    with pytest.raises(ValueError):
        amploop.frequency(time, 0.1 + 0 * time, 55e-9)


# settle time

def first_order_step(step, tau=2e-9, start=10e-9):
    time = np.arange(0, 40e-9, 5e-12)
    wave = 0.6 + step * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, wave


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_settle_time_of_a_first_order_step(step):
    time, wave = first_order_step(step)
    assert amploop.settle_time(time, wave, 10e-9, 35e-9, 40e-9) == pytest.approx(2e-9, rel=0.005)


def test_settle_time_other_fraction():
    time, wave = first_order_step(0.01)
    # half way at tau ln 2
    assert amploop.settle_time(time, wave, 10e-9, 35e-9, 40e-9, 0.5) == pytest.approx(2e-9 * math.log(2), rel=0.005)


def test_settle_time_small_step_raises():
    time, wave = first_order_step(5e-5)
    with pytest.raises(BenchError):
        amploop.settle_time(time, wave, 10e-9, 35e-9, 40e-9)


def test_settle_time_empty_window_raises():
    time, wave = first_order_step(0.01)
    with pytest.raises(BenchError):
        amploop.settle_time(time, wave, 10e-9, 45e-9, 50e-9)


def test_settle_time_never_reached_raises():
    time, wave = first_order_step(0.01)
    with pytest.raises(BenchError):
        amploop.settle_time(time, wave, 10e-9, 35e-9, 40e-9, 1.5)


# garbled input

@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_loop_figures_nan_response_raises():
    gain, response, _ = first_order_plus_pole(100.0, 1e6, 0.5e-9)
    response[50] = np.nan
    with pytest.raises((BenchError, ValueError)):
        amploop.loop_figures(gain, 0.5e-9, SWEEP, response)


def test_loop_figures_unequal_lengths_raise():
    gain, response, _ = first_order_plus_pole(100.0, 1e6, 0.5e-9)
    with pytest.raises(ValueError):
        amploop.loop_figures(gain, 0.5e-9, SWEEP[:-3], response)


def test_envelope_unequal_lengths_raise():
    time, wave, carrier = carrier_and_wave(lambda t: 0.1 + 0 * t)
    with pytest.raises((BenchError, ValueError)):
        amploop.envelope(time, wave[:-100], carrier, 2e-9, 18e-9)


def test_settle_time_unequal_lengths_raise():
    time, wave = first_order_step(0.01)
    with pytest.raises((BenchError, ValueError, IndexError)):
        amploop.settle_time(time, wave[:-5], 10e-9, 35e-9, 40e-9)
