import numpy as np
import pytest

from measure import edges


def uneven_times(stop, count, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


def trapezoid_train(period, delay, rise, high, fall, low_level, high_level, cycles):
    """Corner points of a pulse train with linear edges, so interpolation is exact."""
    times, values = [0.0], [low_level]
    for k in range(cycles):
        start = delay + k * period
        times += [start, start + rise, start + rise + high, start + rise + high + fall]
        values += [low_level, high_level, high_level, low_level]
    times.append(delay + cycles * period)
    values.append(low_level)
    return np.array(times), np.array(values)


def with_midpoints(t, v):
    middle_t = 0.5 * (t[1:] + t[:-1])
    middle_v = 0.5 * (v[1:] + v[:-1])
    order = np.argsort(np.concatenate((t, middle_t)), kind="stable")
    return np.concatenate((t, middle_t))[order], np.concatenate((v, middle_v))[order]


# sine

FREQUENCY = 1.37e9
PHASE = 0.9


def sine():
    t = uneven_times(10e-9, 20000, seed=7)
    return t, 0.6 + 0.5 * np.sin(2 * np.pi * FREQUENCY * t + PHASE)


def test_sine_rising_crossings():
    t, v = sine()
    found = edges.crossings(t, v, 0.6, "rise")
    k = np.arange(len(found)) + 1
    expected = (k - PHASE / (2 * np.pi)) / FREQUENCY
    assert len(found) == 13
    np.testing.assert_allclose(found, expected, rtol=0, atol=0.2e-12)


def test_sine_falling_crossings():
    t, v = sine()
    found = edges.crossings(t, v, 0.6, "fall")
    k = np.arange(len(found))
    expected = (k + 0.5 - PHASE / (2 * np.pi)) / FREQUENCY
    np.testing.assert_allclose(found, expected, rtol=0, atol=0.2e-12)


def test_sine_crossing_above_mid_level():
    t, v = sine()
    level = 0.6 + 0.5 * np.sin(0.5)
    found = edges.crossings(t, v, level, "rise")
    k = np.arange(len(found)) + 1
    expected = (k + (0.5 - PHASE) / (2 * np.pi)) / FREQUENCY
    np.testing.assert_allclose(found, expected, rtol=0, atol=0.2e-12)


def test_sine_period_and_frequency():
    t, v = sine()
    mean, periods = edges.period(t, v, 0.6)
    assert len(periods) == 12
    assert mean == pytest.approx(1 / FREQUENCY, rel=1e-5, abs=0)
    np.testing.assert_allclose(periods, 1 / FREQUENCY, rtol=1e-3)
    assert edges.frequency(t, v, 0.6) == pytest.approx(FREQUENCY, rel=1e-5)


# square wave with finite edges

PERIOD = 1e-9
DELAY = 0.2e-9
RISE = 20e-12
HIGH = 0.3e-9
FALL = 60e-12


def square():
    t, v = trapezoid_train(PERIOD, DELAY, RISE, HIGH, FALL, 0.0, 1.2, cycles=5)
    return with_midpoints(t, v)


def test_square_rising_crossings_exact():
    t, v = square()
    expected = DELAY + np.arange(5) * PERIOD + 0.5 * RISE
    np.testing.assert_allclose(edges.crossings(t, v, 0.6, "rise"), expected, rtol=0, atol=1e-18)


def test_square_falling_crossings_exact():
    t, v = square()
    expected = DELAY + np.arange(5) * PERIOD + RISE + HIGH + 0.5 * FALL
    np.testing.assert_allclose(edges.crossings(t, v, 0.6, "fall"), expected, rtol=0, atol=1e-18)


def test_square_quarter_level():
    t, v = square()
    expected = DELAY + np.arange(5) * PERIOD + 0.25 * RISE
    np.testing.assert_allclose(edges.crossings(t, v, 0.3, "rise"), expected, rtol=0, atol=1e-18)


def test_square_both_edges_in_order():
    t, v = square()
    both = edges.crossings(t, v, 0.6, "both")
    rise = edges.crossings(t, v, 0.6, "rise")
    fall = edges.crossings(t, v, 0.6, "fall")
    assert len(both) == 10
    np.testing.assert_array_equal(both[0::2], rise)
    np.testing.assert_array_equal(both[1::2], fall)


def test_square_period_with_skip():
    t, v = square()
    mean, periods = edges.period(t, v, 0.6, skip=2)
    assert len(periods) == 2
    assert mean == pytest.approx(PERIOD, rel=1e-12, abs=0)


def test_rise_reaching_level_exactly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.6, 1.2, 0.0])
    np.testing.assert_array_equal(edges.crossings(t, v, 0.6, "rise"), [1.0])


def test_rise_starting_on_level_is_not_a_rise():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.6, 1.2, 0.0])
    assert len(edges.crossings(t, v, 0.6, "rise")) == 0
    assert len(edges.crossings(t, v, 0.6, "fall")) == 1


def test_unknown_edge_raises():
    t, v = square()
    with pytest.raises(ValueError):
        edges.crossings(t, v, 0.6, "up")


def test_decreasing_time_raises():
    with pytest.raises(ValueError):
        edges.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


def test_nan_sample_raises():
    with pytest.raises(ValueError):
        edges.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)


def test_too_few_crossings_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        edges.period(t, np.zeros_like(t), 0.5)
    with pytest.raises(ValueError):
        edges.period(t, t, 0.5)
    with pytest.raises(ValueError):
        edges.frequency(t, t, 0.5)


def test_skip_leaving_one_crossing_raises():
    t, v = square()
    with pytest.raises(ValueError):
        edges.period(t, v, 0.6, skip=4)


# phase error

REFERENCE = 8e-9


def reference_edges(count=20):
    return 1e-9 + np.arange(count) * REFERENCE


def test_lagging_feedback_is_positive():
    ref = reference_edges()
    error = edges.phase_error(ref, ref + 150e-12)
    assert len(error) == len(ref)
    np.testing.assert_allclose(error, 150e-12, rtol=1e-9)


def test_leading_feedback_is_negative():
    ref = reference_edges()
    error = edges.phase_error(ref, ref - 230e-12)
    np.testing.assert_allclose(error, -230e-12, rtol=1e-9)


def test_large_lag_within_half_period():
    ref = reference_edges()
    error = edges.phase_error(ref, ref + 3.5e-9)
    np.testing.assert_allclose(error, 3.5e-9, rtol=1e-9)
    error = edges.phase_error(ref, ref - 3.5e-9)
    np.testing.assert_allclose(error, -3.5e-9, rtol=1e-9)


def test_unequal_counts():
    ref = reference_edges(10)
    fb = np.concatenate((ref[3:7] + 100e-12, [ref[-1] + 200e-9]))
    error = edges.phase_error(ref, fb)
    assert len(error) == 4
    np.testing.assert_allclose(error, 100e-12, rtol=1e-9)
    error = edges.phase_error(ref[4:6], ref - 50e-12)
    np.testing.assert_allclose(error, [-50e-12, -50e-12], rtol=1e-9)


def test_mixed_errors_and_worst():
    ref = reference_edges(4)
    offsets = np.array([100e-12, -300e-12, 200e-12, -50e-12])
    error = edges.phase_error(ref, ref + offsets)
    np.testing.assert_allclose(error, offsets, rtol=1e-9)
    assert edges.worst(error) == pytest.approx(-300e-12, rel=1e-9, abs=0)


def test_no_pairs_raises():
    ref = reference_edges()
    with pytest.raises(ValueError):
        edges.phase_error(ref, [ref[-1] + 100e-9])
    with pytest.raises(ValueError):
        edges.phase_error(ref, [])


def test_single_reference_edge_raises():
    with pytest.raises(ValueError):
        edges.phase_error([1e-9], [1.1e-9])


def test_unsorted_edges_raise():
    ref = reference_edges()
    with pytest.raises(ValueError):
        edges.phase_error(ref[::-1], ref)
    with pytest.raises(ValueError):
        edges.phase_error(ref, ref[::-1])


def test_worst_keeps_sign_in_either_order():
    assert edges.worst([3, -5]) == -5
    assert edges.worst([-5, 3]) == -5
    assert edges.worst([5, -3]) == 5
    assert edges.worst([-3, 5]) == 5
    assert edges.worst([-2e-12]) == -2e-12


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        edges.worst([])
    with pytest.raises(ValueError):
        edges.worst([1.0, np.nan])
