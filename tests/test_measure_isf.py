import numpy as np
import pytest

from measure import isf

PERIOD = 1 / 3.0e9
START = 0.123e-9
CHARGE = 5e-15
SWING = 0.7e-12
SPACING = 9.618 * PERIOD


TAU = 7.0


def true_gamma(phase):
    return 0.1 + 0.8 * np.sin(phase) + 0.2 * np.cos(2 * phase)


def slow_gamma(phase):
    # the part that comes through the amplitude, which need not follow the fast part
    return 0.05 + 0.4 * np.cos(phase)


def ringing(after, ring):
    """Phase gathered by a frequency offset exp(-t / TAU) cos(2 pi t / ring), by sums on a fine grid, 1 at the end."""
    grid = np.linspace(0, 40 * TAU, 400001)
    offset = np.exp(-grid / TAU) * np.cos(2 * np.pi * grid / ring)
    gathered = np.concatenate(([0.0], np.cumsum(0.5 * (offset[1:] + offset[:-1]) * np.diff(grid))))
    return np.interp(np.maximum(after, 0), grid, gathered / gathered[-1]) * (after > 0)


def runs(count=24, charge=CHARGE, gamma=true_gamma, slow=None, spacing=SPACING, ring=None):
    """Crossings of an unkicked run and of a run that each kick advances by gamma(phase) * q / q_max in the end.

    Without `slow` the whole advance comes at once. With it, that part of the advance grows as
    1 - exp(-t / TAU periods) after the kick, or rings with period `ring` periods, and the rest comes at once.
    """
    reference = START + PERIOD * np.arange(int(count * spacing / PERIOD) + 60)
    kicks = reference[5] + 0.37 * PERIOD + spacing * np.arange(count)
    phase = 2 * np.pi * ((kicks - START) / PERIOD % 1.0)
    scale = charge / SWING * PERIOD / (2 * np.pi)
    total = gamma(phase) * scale
    later = slow(phase) * scale if slow else np.zeros(count)
    after = np.subtract.outer(reference, kicks)
    if ring:
        rise = ringing(after / PERIOD, ring)
    else:
        rise = np.where(after > 0, -np.expm1(-np.maximum(after, 0) / (TAU * PERIOD)), 0.0)
    advance = (after > 0) @ (total - later) + rise @ later
    return reference, reference - advance, kicks, phase


def test_samples_and_phases():
    reference, kicked, kicks, phase = runs()
    found = isf.isf(reference, kicked, kicks, CHARGE, SWING)
    np.testing.assert_allclose(found.phase, phase, atol=1e-9)
    np.testing.assert_allclose(found.gamma, true_gamma(phase), atol=1e-3)
    assert found.period == pytest.approx(PERIOD, rel=1e-9, abs=0)


def test_rms_and_dc():
    reference, kicked, kicks, _ = runs()
    found = isf.isf(reference, kicked, kicks, CHARGE, SWING)
    assert found.dc == pytest.approx(0.1, abs=1e-3)
    assert found.rms == pytest.approx(np.sqrt(0.01 + 0.32 + 0.02), abs=1e-3)
    np.testing.assert_allclose(found.at([0.0, np.pi / 2]), [0.3, 0.7], atol=1e-3)


def test_slow_part_is_read_apart_and_added():
    reference, kicked, kicks, phase = runs(slow=slow_gamma)
    exact = [0.3, 1.0, 0.9 * TAU, TAU, 1.1 * TAU]
    response = isf.responses(reference, kicked, kicks, taus=exact, rings=[np.inf])
    scale = CHARGE / SWING * PERIOD / (2 * np.pi)
    assert response.tau == pytest.approx(TAU * PERIOD, rel=1e-9, abs=0)
    np.testing.assert_allclose(-response.slow / scale, slow_gamma(phase), atol=1e-6)
    np.testing.assert_allclose(-response.fast / scale, true_gamma(phase) - slow_gamma(phase), atol=1e-6)
    found = isf.isf(reference, kicked, kicks, CHARGE, SWING)
    assert found.rms == pytest.approx(np.sqrt(0.35), rel=0.02)
    assert found.dc == pytest.approx(0.1, abs=0.01)


def test_ringing_slow_part():
    reference, kicked, kicks, phase = runs(count=32, slow=slow_gamma, ring=40.0)
    response = isf.responses(reference, kicked, kicks, taus=[3.0, TAU, 12.0], rings=[np.inf, 20.0, 40.0, 80.0],
                             turns=[-0.5, 0.0, 0.5])
    scale = CHARGE / SWING * PERIOD / (2 * np.pi)
    assert response.ring == pytest.approx(40 * PERIOD, rel=1e-9, abs=0)
    assert response.turn == pytest.approx(0.0, abs=1e-9)
    np.testing.assert_allclose(-response.eventual / scale, true_gamma(phase), atol=2e-3)
    np.testing.assert_allclose(-response.slow / scale, slow_gamma(phase), atol=2e-3)


def test_settling_gathers_one_in_the_end():
    time = np.array([-1.0, 0.0, 1.0, 1e4])
    for ring in (np.inf, 30.0):
        gathered = isf.settling(time, 5.0, ring, 0.3)
        assert gathered[0] == 0 and gathered[1] == 0
        assert gathered[-1] == pytest.approx(1.0, abs=1e-12)
    np.testing.assert_allclose(isf.settling([5.0], 5.0, np.inf, 0.0), [1 - np.exp(-1)], rtol=1e-12)
    np.testing.assert_allclose(isf.settling([37.0], TAU, 40.0, 0.0), ringing(np.array([37.0]), 40.0), rtol=1e-4)


def test_pure_sine_has_no_dc():
    reference, kicked, kicks, _ = runs(gamma=lambda phase: -np.sin(phase))
    found = isf.isf(reference, kicked, kicks, CHARGE, SWING)
    assert found.dc == pytest.approx(0.0, abs=1e-3)
    assert found.rms == pytest.approx(np.sqrt(0.5), abs=1e-3)


def test_twice_the_charge_read_as_half_the_gamma():
    reference, kicked, kicks, phase = runs(charge=2 * CHARGE)
    found = isf.isf(reference, kicked, kicks, CHARGE, SWING)
    np.testing.assert_allclose(found.gamma, 2 * true_gamma(phase), atol=2e-3)
    halved = isf.isf(reference, kicked, kicks, 2 * CHARGE, SWING)
    assert halved.rms == pytest.approx(found.rms / 2, rel=1e-6)


def test_swapped_runs_swap_the_sign():
    reference, kicked, kicks, phase = runs()
    found = isf.isf(kicked, reference, kicks, CHARGE, SWING)
    assert found.dc == pytest.approx(-0.1, abs=0.01)
    assert np.corrcoef(found.gamma, true_gamma(phase))[0, 1] < -0.99


def test_negative_charge_swaps_the_sign():
    reference, kicked, kicks, phase = runs(charge=-CHARGE)
    found = isf.isf(reference, kicked, kicks, -CHARGE, SWING)
    np.testing.assert_allclose(found.gamma, true_gamma(phase), atol=1e-3)


def test_delayed_crossings_give_negative_gamma():
    reference, kicked, kicks, phase = runs(gamma=lambda phase: np.full_like(phase, -0.4))
    found = isf.isf(reference, kicked, kicks, CHARGE, SWING)
    np.testing.assert_allclose(found.gamma, -0.4, atol=1e-3)
    assert found.dc == pytest.approx(-0.4, abs=1e-3)


def test_unequal_kicks_in_both_orders():
    # the first kick has the largest advance, then the last: each is read apart
    reference, kicked, kicks, phase = runs()
    for first in (True, False):
        shifted = kicked.copy()
        index = 0 if first else len(kicks) - 1
        extra = 0.002 * PERIOD
        shifted[reference > kicks[index]] -= extra
        found = isf.isf(reference, shifted, kicks, CHARGE, SWING)
        expected = true_gamma(phase)
        expected[index] += 2 * np.pi * extra / PERIOD * SWING / CHARGE
        np.testing.assert_allclose(found.gamma, expected, atol=2e-3)


def test_two_nodes_kicked_in_turn():
    # every kick moves the phase, so the responses come from all kicks and each node fits its own
    def both(phase):
        gamma = true_gamma(phase)
        gamma[1::2] = 0.5 - np.cos(phase[1::2])
        return gamma

    reference, kicked, kicks, phase = runs(count=40, gamma=both)
    response = isf.responses(reference, kicked, kicks, np.arange(40) % 2)
    first = isf.fit(response.phase[0::2], response.eventual[0::2], response.period, CHARGE, SWING)
    second = isf.fit(response.phase[1::2], response.eventual[1::2], response.period, CHARGE, SWING)
    assert first.dc == pytest.approx(0.1, abs=1e-3)
    assert second.dc == pytest.approx(0.5, abs=1e-3)
    assert second.rms == pytest.approx(np.sqrt(0.25 + 0.5), abs=1e-3)


def test_fit_rejects_garbled_delays():
    with pytest.raises(ValueError):
        isf.fit(np.linspace(0, 6, 12), np.full(11, 1e-13), PERIOD, CHARGE, SWING)
    with pytest.raises(ValueError):
        isf.fit(np.linspace(0, 6, 12), np.full(12, np.nan), PERIOD, CHARGE, SWING)
    with pytest.raises(ValueError):
        isf.fit(np.linspace(0, 6, 12), np.full(12, 1e-13), 0.0, CHARGE, SWING)


@pytest.mark.parametrize("garble", ["nan", "decreasing", "far", "outside", "few", "empty", "zero_charge",
                                    "swing", "crowded", "gap", "noise"])
def test_garbled_input_raises(garble):
    reference, kicked, kicks, _ = runs()
    charge, swing = CHARGE, SWING
    if garble == "nan":
        kicked[7] = np.nan
    elif garble == "decreasing":
        kicked = kicked[::-1].copy()
    elif garble == "far":
        kicked[40:] += 0.4 * PERIOD
    elif garble == "outside":
        kicks = np.append(kicks, reference[-1] + PERIOD)
    elif garble == "few":
        kicks = kicks[:5]
    elif garble == "empty":
        kicked = np.array([])
    elif garble == "zero_charge":
        charge = 0.0
    elif garble == "swing":
        swing = -SWING
    elif garble == "crowded":
        kicks = kicks[0] + 2 * PERIOD * np.arange(len(kicks))
    elif garble == "gap":
        keep = ((kicks - START) / PERIOD % 1.0) < 0.5
        kicks = kicks[keep]
    if garble == "noise":
        # crossings that move at random and not with the kicks leave every shift uncertain
        rng = np.random.default_rng(3)
        kicked = reference + rng.normal(0, 1e-3 * PERIOD, len(reference))
        with pytest.raises(ValueError):
            isf.responses(reference, kicked, kicks)
        return
    with pytest.raises(ValueError):
        isf.isf(reference, kicked, kicks, charge, swing)


# phase noise from the ISF and the noise densities

Q_MAX = 0.7e-12
POINTS = 16
OFFSETS = np.array([1e4, 1e5, 1e6, 1e7])
DENSITY = 4e-22


def points():
    return 2 * np.pi * np.arange(POINTS) / POINTS


def test_white_stationary_source_follows_gamma_rms():
    phase = points()
    low = np.full((POINTS, len(OFFSETS)), DENSITY)
    high = np.full((POINTS, 3), DENSITY)
    found = isf.sideband(true_gamma(phase) / Q_MAX, phase, low, high, OFFSETS)
    expected = 0.35 * DENSITY / (2 * Q_MAX ** 2 * (2 * np.pi * OFFSETS) ** 2)
    np.testing.assert_allclose(found, expected, rtol=1e-9)
    # -20 dB a decade
    np.testing.assert_allclose(np.diff(10 * np.log10(found)), -20, atol=1e-9)


def test_flicker_enters_through_the_dc_part():
    phase = points()
    flicker = DENSITY * 1e6 / OFFSETS
    low = np.tile(flicker, (POINTS, 1))
    high = np.zeros((POINTS, 3))
    found = isf.sideband(true_gamma(phase) / Q_MAX, phase, low, high, OFFSETS)
    expected = 0.1 ** 2 * flicker / (2 * Q_MAX ** 2 * (2 * np.pi * OFFSETS) ** 2)
    np.testing.assert_allclose(found, expected, rtol=1e-9)
    odd = isf.sideband(-np.sin(phase) / Q_MAX, phase, low, high, OFFSETS)
    np.testing.assert_allclose(odd, 0, atol=1e-12 * expected.max())


def test_cyclostationary_source_uses_the_effective_isf():
    # noise only near the troughs of the ISF's cosine part: gamma -sin(x), noise scaled by 1 + cos(x)
    phase = points()
    scale = 1 + np.cos(phase)
    low = np.tile(DENSITY * scale[:, None] ** 2, (1, len(OFFSETS)))
    high = np.tile(DENSITY * scale[:, None] ** 2, (1, 3))
    found = isf.sideband(-np.sin(phase) / Q_MAX, phase, low, high, OFFSETS)
    # effective ISF -sin(x) - sin(2x)/2 has rms^2 = 1/2 + 1/8 and no dc
    expected = 0.625 * DENSITY / (2 * Q_MAX ** 2 * (2 * np.pi * OFFSETS) ** 2)
    np.testing.assert_allclose(found, expected, rtol=1e-9)


def test_louder_phase_in_both_orders():
    # the same noise at the ISF's peak is worse than at its zero, whichever comes first in the arrays
    phase = points()
    gamma = np.cos(phase)
    for loud in (0, POINTS // 4):
        density = np.full(POINTS, DENSITY)
        density[loud] *= 100
        low = np.tile(density[:, None], (1, len(OFFSETS)))
        high = np.tile(density[:, None], (1, 3))
        found = isf.sideband(gamma / Q_MAX, phase, low, high, OFFSETS)
        quiet = isf.sideband(gamma / Q_MAX, phase, np.full_like(low, DENSITY), np.full_like(high, DENSITY),
                             OFFSETS)
        if loud == 0:
            assert np.all(found > 5 * quiet)
        else:
            np.testing.assert_allclose(found, quiet, rtol=1e-9)


@pytest.mark.parametrize("garble", ["uneven", "shape", "negative", "nan", "offset", "short"])
def test_sideband_rejects_garbled_input(garble):
    phase = points()
    sensitivity = true_gamma(phase) / Q_MAX
    low = np.full((POINTS, len(OFFSETS)), DENSITY)
    high = np.full((POINTS, 3), DENSITY)
    offsets = OFFSETS.copy()
    if garble == "uneven":
        phase = phase.copy()
        phase[3] += 0.1
    elif garble == "shape":
        low = low[:, :-1]
    elif garble == "negative":
        high[2, 1] = -DENSITY
    elif garble == "nan":
        sensitivity[4] = np.nan
    elif garble == "offset":
        offsets[0] = 0.0
    elif garble == "short":
        phase, sensitivity, low, high = phase[:3], sensitivity[:3], low[:3], high[:3]
    with pytest.raises(ValueError):
        isf.sideband(sensitivity, phase, low, high, offsets)
