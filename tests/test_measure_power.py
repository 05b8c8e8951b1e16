import numpy as np
import pytest

from measure.power import average_power

PERIOD = 4e-9
CURRENT = 2e-3
RISE = 10e-12
HIGH = 1e-9
FALL = 30e-12
BASE = 0.1e-3
VDD = 1.2


def pulse_train(cycles=10):
    """Supply current with linear edges, sampled at its corners and between them."""
    times, values = [0.0], [BASE]
    for k in range(cycles):
        start = 0.5e-9 + k * PERIOD
        times += [start, start + RISE, start + RISE + HIGH, start + RISE + HIGH + FALL]
        values += [BASE, BASE + CURRENT, BASE + CURRENT, BASE]
    times.append(cycles * PERIOD + 0.5e-9)
    values.append(BASE)
    t, i = np.array(times), np.array(values)
    middle = 0.5 * (t[1:] + t[:-1])
    order = np.argsort(np.concatenate((t, middle)))
    return np.concatenate((t, middle))[order], np.concatenate((i, np.interp(middle, t, i)))[order]


def expected_average():
    charge = CURRENT * (HIGH + 0.5 * (RISE + FALL))
    return VDD * (BASE + charge / PERIOD)


def test_whole_periods():
    t, i = pulse_train()
    assert average_power(t, i, VDD, 0.0, 10 * PERIOD) == pytest.approx(expected_average(), rel=1e-12, abs=0)


def test_window_ends_between_samples():
    t, i = pulse_train()
    start = 0.5e-9 + 2 * PERIOD + 0.3 * RISE
    stop = start + 5 * PERIOD
    assert average_power(t, i, VDD, start, stop) == pytest.approx(expected_average(), rel=1e-12, abs=0)


def test_window_on_pulse_top():
    t, i = pulse_train()
    start = 0.5e-9 + RISE + 0.1e-9
    assert average_power(t, i, VDD, start, start + 0.5e-9) == pytest.approx(VDD * (BASE + CURRENT), rel=1e-12, abs=0)


def test_window_on_falling_edge():
    t, i = pulse_train()
    top = 0.5e-9 + RISE + HIGH
    average = average_power(t, i, VDD, top, top + FALL)
    assert average == pytest.approx(VDD * (BASE + 0.5 * CURRENT), rel=1e-12, abs=0)


def test_supply_vector():
    t, i = pulse_train()
    vdd = np.full_like(t, VDD)
    assert average_power(t, i, vdd, 0.0, 10 * PERIOD) == pytest.approx(expected_average(), rel=1e-12, abs=0)


def test_delivered_current_gives_negative_power():
    t, i = pulse_train()
    assert average_power(t, -i, VDD, 0.0, 10 * PERIOD) == pytest.approx(-expected_average(), rel=1e-12, abs=0)


def test_bad_window_raises():
    t, i = pulse_train()
    with pytest.raises(ValueError):
        average_power(t, i, VDD, 2e-9, 2e-9)
    with pytest.raises(ValueError):
        average_power(t, i, VDD, 3e-9, 2e-9)
    with pytest.raises(ValueError):
        average_power(t, i, VDD, -1e-9, 2e-9)
    with pytest.raises(ValueError):
        average_power(t, i, VDD, 1e-9, t[-1] + 1e-9)


def test_nan_raises():
    t, i = pulse_train()
    i[5] = np.nan
    with pytest.raises(ValueError):
        average_power(t, i, VDD, 0.0, 10 * PERIOD)
    t, i = pulse_train()
    with pytest.raises(ValueError):
        average_power(t, i, np.nan, 0.0, 10 * PERIOD)
    t[3] = np.nan
    with pytest.raises(ValueError):
        average_power(t, i, VDD, 0.0, 10 * PERIOD)


def test_mismatched_lengths_raise():
    t, i = pulse_train()
    with pytest.raises(ValueError):
        average_power(t, i[:-1], VDD, 0.0, 10 * PERIOD)
