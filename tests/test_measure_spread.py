import numpy as np
import pytest
from scipy import special

from measure import spread

REFERENCE = 125e6
CARRIER = 1.5e9


def triangle_phase(periods=1, depth=0.005, rate=31.25e3, sample_rate=REFERENCE):
    """Excess phase of an ideal down-spread triangle, top at the carrier."""
    count = int(round(sample_rate / rate))
    position = np.arange(count * periods) % count / count
    offset = -depth * CARRIER * (1 - np.abs(2 * position - 1))
    return 2 * np.pi * np.cumsum(offset) / sample_rate


def test_triangle_gaussian_filter():
    assert spread.peak_reduction_db(triangle_phase(), REFERENCE, 100e3) == pytest.approx(16.07, abs=0.03)


def test_triangle_rectangular_filter():
    found = spread.peak_reduction_db(triangle_phase(), REFERENCE, 100e3, shape="rectangular")
    assert found == pytest.approx(15.18, abs=0.03)


def test_triangle_over_several_periods():
    assert spread.peak_reduction_db(triangle_phase(3), REFERENCE, 100e3) == pytest.approx(16.07, abs=0.03)


def test_shallow_spread_reduces_less():
    deep = spread.peak_reduction_db(triangle_phase(depth=0.005), REFERENCE, 100e3)
    shallow = spread.peak_reduction_db(triangle_phase(depth=0.0025), REFERENCE, 100e3)
    assert 2.0 < deep - shallow < 3.2


def test_unspread_carrier_is_zero():
    assert spread.peak_reduction_db(np.zeros(8000), REFERENCE, 100e3) == pytest.approx(0, abs=1e-9)


def test_steady_offset_is_zero():
    phase = 2 * np.pi * 1.234e6 * np.arange(8000) / REFERENCE
    assert spread.peak_reduction_db(phase, REFERENCE, 100e3) == pytest.approx(0, abs=1e-6)


def test_sine_modulation_carrier_line():
    # Lines 1 MHz apart, so the highest is the carrier at J0(1)^2.
    phase = 1.0 * np.sin(2 * np.pi * 1e6 * np.arange(10000) / REFERENCE)
    expected = -20 * np.log10(special.j0(1.0))
    assert spread.peak_reduction_db(phase, REFERENCE, 100e3) == pytest.approx(expected, abs=1e-4)


def test_sine_modulation_side_line():
    phase = 2.0 * np.sin(2 * np.pi * 1e6 * np.arange(10000) / REFERENCE)
    expected = -20 * np.log10(special.j1(2.0))
    assert special.j1(2.0) > abs(special.j0(2.0))
    assert spread.peak_reduction_db(phase, REFERENCE, 100e3) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("phase, sample_rate, rbw, shape", [
    (np.zeros(10), REFERENCE, 100e3, "gaussian"),
    (np.zeros((2, 4000)), REFERENCE, 100e3, "gaussian"),
    (np.r_[np.zeros(3999), np.nan], REFERENCE, 100e3, "gaussian"),
    (np.zeros(4000), REFERENCE, 0.0, "gaussian"),
    (np.zeros(4000), -REFERENCE, 100e3, "gaussian"),
    (np.zeros(400), REFERENCE, 100e3, "gaussian"),
    (np.zeros(4000), REFERENCE, 100e3, "flat"),
])
def test_peak_reduction_garbled_input_raises(phase, sample_rate, rbw, shape):
    with pytest.raises(ValueError):
        spread.peak_reduction_db(phase, sample_rate, rbw, shape=shape)


def test_instantaneous_frequency_of_a_chirp():
    frequency = 1.5e9 + 1e12 * np.arange(2000) * 1e-10
    edges = np.concatenate(([0.0], np.cumsum(1 / frequency)))
    middles, found = spread.instantaneous_frequency(edges)
    np.testing.assert_allclose(found, frequency, rtol=1e-12)
    assert middles[0] == pytest.approx(0.5 / frequency[0], rel=1e-12, abs=0)


def test_excess_phase_sign_and_slope():
    edges = np.arange(30000) / (CARRIER + 3e6)
    times, phase = spread.excess_phase(edges, CARRIER, REFERENCE)
    slope = np.polyfit(times, phase, 1)[0]
    assert slope == pytest.approx(2 * np.pi * 3e6, rel=1e-6)
    assert np.all(np.diff(times) == pytest.approx(1 / REFERENCE, rel=1e-6, abs=0))


def test_excess_phase_of_triangle_edges():
    phase = triangle_phase()
    times = np.arange(len(phase) + 1) / REFERENCE
    cycles = CARRIER * times + np.r_[0, phase] / (2 * np.pi)
    edges = np.interp(np.arange(int(cycles[-1])), cycles, times)
    _, measured = spread.excess_phase(edges, CARRIER, REFERENCE)
    assert spread.peak_reduction_db(measured[:4000], REFERENCE, 100e3) == pytest.approx(16.07, abs=0.05)


@pytest.mark.parametrize("edges", [[0.0, 1.0], [0.0, 2.0, 1.0], [0.0, np.nan, 2.0], [[0.0, 1.0, 2.0]]])
def test_edges_garbled_raise(edges):
    with pytest.raises(ValueError):
        spread.instantaneous_frequency(edges)
    with pytest.raises(ValueError):
        spread.excess_phase(edges, CARRIER, REFERENCE)
