import numpy as np
import pytest

from measure import jitter


def test_flat_floor():
    found = jitter.integrated([10e3, 100e6], [-120, -120], 1.5e9, 10e3, 100e6)
    expected = np.sqrt(2e-12 * (100e6 - 10e3)) / (2 * np.pi * 1.5e9)
    assert found == pytest.approx(expected, rel=1e-12, abs=0)
    assert found == pytest.approx(1.5005e-12, rel=1e-4, abs=0)


def test_flat_floor_part_of_curve():
    found = jitter.integrated([1e3, 1e9], [-120, -120], 1.5e9, 100e3, 1e6)
    assert found == pytest.approx(np.sqrt(2e-12 * 0.9e6) / (2 * np.pi * 1.5e9), rel=1e-12, abs=0)


def test_twenty_db_per_decade():
    offsets = [1e3, 1e5, 1e9]
    levels = [-60, -100, -180]
    found = jitter.integrated(offsets, levels, 3e9, 10e3, 100e6)
    density = 2 * 1e-10 * 1e10
    expected = np.sqrt(density * (1 / 10e3 - 1 / 100e6)) / (2 * np.pi * 3e9)
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


def test_ten_db_per_decade():
    found = jitter.integrated([1e4, 1e8], [-100, -140], 1.5e9, 1e4, 1e8)
    expected = np.sqrt(2e-10 * 1e4 * np.log(1e4)) / (2 * np.pi * 1.5e9)
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


def test_carrier_scales_jitter():
    low = jitter.integrated([10e3, 100e6], [-110, -130], 1.5e9, 10e3, 100e6)
    high = jitter.integrated([10e3, 100e6], [-110, -130], 3e9, 10e3, 100e6)
    assert low == pytest.approx(2 * high, rel=1e-12, abs=0)


def test_louder_curve_gives_more_jitter():
    quiet = jitter.integrated([10e3, 100e6], [-123, -123], 1.5e9, 10e3, 100e6)
    loud = jitter.integrated([10e3, 100e6], [-117, -117], 1.5e9, 10e3, 100e6)
    assert loud == pytest.approx(quiet * 10 ** (6 / 20), rel=1e-12, abs=0)


@pytest.mark.parametrize("offsets, levels, carrier, low, high", [
    ([10e3, 100e6], [-120], 1.5e9, 10e3, 100e6),
    ([10e3], [-120], 1.5e9, 10e3, 100e6),
    ([100e6, 10e3], [-120, -120], 1.5e9, 10e3, 100e6),
    ([10e3, 100e6], [-120, np.nan], 1.5e9, 10e3, 100e6),
    ([0, 100e6], [-120, -120], 1.5e9, 10e3, 100e6),
    ([10e3, 100e6], [-120, -120], 0, 10e3, 100e6),
    ([10e3, 100e6], [-120, -120], 1.5e9, 100e6, 10e3),
    ([100e3, 100e6], [-120, -120], 1.5e9, 10e3, 100e6),
    ([10e3, 10e6], [-120, -120], 1.5e9, 10e3, 100e6),
    ([[10e3, 100e6]], [[-120, -120]], 1.5e9, 10e3, 100e6),
])
def test_garbled_input_raises(offsets, levels, carrier, low, high):
    with pytest.raises(ValueError):
        jitter.integrated(offsets, levels, carrier, low, high)
