import numpy as np
import pytest

from measure import spur

F_REF = 125e6
PERIOD = 1 / F_REF
GAIN = 170e6


def ripple(amplitude, cycles=6, points=400, drift=0.0, harmonic=0.0, jitter=False):
    rng = np.random.default_rng(3)
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    if jitter:
        # unequal steps, as a simulator writes them
        t[1:-1] += (rng.random(len(t) - 2) - 0.5) * 0.4 * (t[1] - t[0])
    v = 0.6 + amplitude * np.sin(2 * np.pi * F_REF * t + 0.7) + harmonic * np.sin(4 * np.pi * F_REF * t)
    return t, v + drift * t


def expected(amplitude, divide):
    return 20 * np.log10(GAIN * amplitude / (2 * F_REF)) - 20 * np.log10(divide)


def test_sine_gives_the_narrowband_fm_sideband():
    t, v = ripple(1e-3, harmonic=2e-3)
    assert spur.spur_dbc(t, v, GAIN, F_REF, 2) == pytest.approx(expected(1e-3, 2), abs=0.05)
    # 170 MHz/V times 1 mV over 250 MHz, less 6.02 dB for the divide by 2
    assert expected(1e-3, 2) == pytest.approx(-69.37, abs=0.01)


def test_amplitude_of_a_factor_of_two():
    t, v = ripple(2e-3, jitter=True)
    assert spur.amplitude(t, v, F_REF) == pytest.approx(2e-3, rel=0.01)
    small = spur.spur_dbc(*ripple(1e-3), GAIN, F_REF, 2)
    large = spur.spur_dbc(*ripple(2e-3), GAIN, F_REF, 2)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_divide_lowers_the_spur():
    t, v = ripple(1e-3)
    at_oscillator = spur.spur_dbc(t, v, GAIN, F_REF, 1)
    at_output = spur.spur_dbc(t, v, GAIN, F_REF, 2)
    assert at_oscillator - at_output == pytest.approx(6.02, abs=0.01)
    assert at_oscillator == pytest.approx(expected(1e-3, 1), abs=0.05)


def test_drift_is_removed():
    t, v = ripple(1e-3, drift=1e4)
    assert spur.amplitude(t, v, F_REF) == pytest.approx(1e-3, rel=0.01)
    assert spur.periodic_error(t, v, PERIOD) < 1e-6


def test_periodic_error_sees_a_growing_ripple():
    t, v = ripple(1e-3)
    growing = 0.6 + (v - 0.6) * (1 + t / t[-1])
    assert spur.periodic_error(t, growing, PERIOD) > 1e-4
    assert spur.periodic_error(t, v, PERIOD) < 1e-6


def test_harmonic_alone_gives_no_fundamental():
    t, v = ripple(0.0, harmonic=1e-3)
    assert spur.amplitude(t, v, F_REF) < 1e-7


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "shape"])
def test_garbled_input_raises(garble):
    t, v = ripple(1e-3)
    if garble == "nan":
        v[10] = np.nan
    elif garble == "backwards":
        t = t[::-1].copy()
    elif garble == "short":
        t, v = t[:300], v[:300]
    else:
        v = v[:-1]
    with pytest.raises(ValueError):
        spur.spur_dbc(t, v, GAIN, F_REF, 2)


@pytest.mark.parametrize("gain, divide, amplitude", [(0.0, 2, 1e-3), (-GAIN, 2, 1e-3), (GAIN, 0, 1e-3), (GAIN, 2, 0.0)])
def test_bad_figures_raise(gain, divide, amplitude):
    with pytest.raises(ValueError):
        spur.sideband_dbc(amplitude, gain, F_REF, divide)
