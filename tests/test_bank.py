"""Known answers for the bank bench's measurements on synthetic signals."""

import math

import numpy as np
import pytest

from benches import bank

F = 3e9


def tone(amplitude, t_stop=20e-9, step=5e-12):
    t = np.arange(0, t_stop, step)
    a = amplitude(t) if callable(amplitude) else np.full_like(t, amplitude)
    return t, a * np.sin(2 * np.pi * F * t)


def test_envelope_reads_amplitude():
    t, v = tone(0.8)
    starts, ends, swing = bank.envelope(t, v)
    assert len(swing) == pytest.approx(20e-9 * F - 1, abs=1)
    assert np.allclose(swing, 0.8, rtol=2e-3, atol=0)
    assert np.allclose(ends - starts, 1 / F, rtol=1e-3, atol=0)


def test_envelope_ignores_offset():
    t, v = tone(0.5)
    _, _, swing = bank.envelope(t, v + 0.1)
    assert np.allclose(swing, 0.5, rtol=2e-3, atol=0)


def test_envelope_step():
    t, v = tone(lambda t: np.where(t < 10e-9, 0.4, 0.8))
    starts, _, swing = bank.envelope(t, v)
    assert np.allclose(swing[starts > 10.5e-9], 0.8, rtol=2e-3, atol=0)
    assert np.allclose(swing[starts < 9.5e-9], 0.4, rtol=2e-3, atol=0)


def test_envelope_needs_two_crossings():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        bank.envelope(t, np.ones_like(t))
    with pytest.raises(ValueError):
        bank.envelope(t, np.full_like(t, np.nan))


def decay(tau, size, t_change=20e-9):
    return lambda t: np.where(t < t_change, 1.0, 1.0 + size * np.exp(-(t - t_change) / tau))


def test_settle_time_of_a_decay():
    # within 3 % once 0.3 exp(-t/tau) < 0.03, t = tau ln 10
    tau = 10e-9
    t, v = tone(decay(tau, 0.3), t_stop=120e-9)
    starts, ends, swing = bank.envelope(t, v)
    settle, final = bank.settle_time(starts, ends, swing, 20e-9, 120e-9, 117.5e-9)
    assert final == pytest.approx(1.0, rel=2e-3)
    assert settle == pytest.approx(tau * math.log(10), abs=0.5e-9)


def test_settle_time_of_an_undershoot_and_a_larger_one():
    t, v = tone(decay(5e-9, -0.3), t_stop=120e-9)
    small = bank.settle_time(*bank.envelope(t, v), 20e-9, 120e-9, 117.5e-9)[0]
    t, v = tone(decay(10e-9, -0.3), t_stop=120e-9)
    large = bank.settle_time(*bank.envelope(t, v), 20e-9, 120e-9, 117.5e-9)[0]
    assert small == pytest.approx(5e-9 * math.log(10), abs=0.5e-9)
    assert large == pytest.approx(2 * small, abs=1e-9)


def test_settle_time_of_a_limit_cycle_is_the_whole_hold():
    t, v = tone(lambda t: 1.0 + 0.2 * np.sin(2 * np.pi * 25e6 * t), t_stop=100e-9)
    settle, _ = bank.settle_time(*bank.envelope(t, v), 10e-9, 100e-9, 97.5e-9)
    assert settle > 85e-9


def test_settle_time_already_settled():
    t, v = tone(0.9, t_stop=30e-9)
    settle, final = bank.settle_time(*bank.envelope(t, v), 5e-9, 30e-9, 27.5e-9)
    assert settle == 0.0
    assert final == pytest.approx(0.9, rel=2e-3)


def test_settle_time_rejects_bad_windows():
    t, v = tone(0.9, t_stop=30e-9)
    cycles = bank.envelope(t, v)
    with pytest.raises(ValueError):
        bank.settle_time(*cycles, 20e-9, 10e-9, 15e-9)
    with pytest.raises(ValueError):
        bank.settle_time(*cycles, 40e-9, 60e-9, 50e-9)


def test_longest_gap():
    edges = np.array([1.0, 2.0, 5.0, 6.0])
    assert bank.longest_gap(edges, 0.5, 6.5) == 3.0
    assert bank.longest_gap(edges, 0.0, 10.0) == 4.0


def test_frequency():
    t, v = tone(0.5)
    edges = bank.crossings(t, v, 0.0, edge="rise")
    assert bank.frequency(edges, 10e-9, 12.5e-9) == pytest.approx(F, rel=1e-4)
    with pytest.raises(ValueError):
        bank.frequency(edges, 10e-9, 11e-9)


def test_charge_of_a_constant_current():
    t = np.linspace(0, 10e-9, 1001)
    i = np.full_like(t, 2e-6)
    assert bank.charge(t, i, 2e-9, 7e-9) == pytest.approx(1e-14, rel=1e-9, abs=0)
    # ends between the samples, 100 ps apart
    assert bank.charge(t[::10], i[::10], 2.05e-9, 7.03e-9) == pytest.approx(2e-6 * 4.98e-9, rel=1e-9, abs=0)
    # a window that ends at the run's stop time, written as 300 * 1e-9 against a last point of 3e-7
    t = np.linspace(0, 3e-7, 3001)
    assert 300 * 1e-9 > t[-1]
    assert bank.charge(t, np.full_like(t, 2e-6), 19.5e-9, 300 * 1e-9) == pytest.approx(2e-6 * 280.5e-9, rel=1e-9,
                                                                                        abs=0)
    with pytest.raises(ValueError):
        bank.charge(t, np.full_like(t, 2e-6), 20e-9, 301e-9)
    with pytest.raises(ValueError):
        bank.charge(t, np.full_like(t, 2e-6), 400e-9, 500e-9)


V = [0.3, 0.45, 0.6, 0.75, 0.9]


def curve(a, b, c):
    return [a + b * v + c * v * v for v in V]


def test_local_slope_of_a_parabola():
    # f = 2.9 GHz + 300 MHz/V (v - 0.3) - 100 MHz/V2 (v - 0.3)^2 reaches 3.0 GHz at a known point
    f = [2.9e9 + 300e6 * (v - 0.3) - 100e6 * (v - 0.3) ** 2 for v in V]
    x = (3 - math.sqrt(5)) / 2
    lock, slope = bank.local_slope(V, f)
    assert lock == pytest.approx(0.3 + x, abs=1e-9)
    assert slope == pytest.approx(300e6 - 2 * 100e6 * x, rel=1e-6)


def test_local_slope_is_not_the_mean():
    # steep at the low end, flat at the top, lock near 0.4 V
    f = [2.95e9, 3.03e9, 3.07e9, 3.09e9, 3.10e9]
    lock, slope = bank.local_slope(V, f)
    assert 0.3 < lock < 0.45
    assert slope > 1.5 * (f[-1] - f[0]) / 0.6


def test_local_slope_at_both_window_ends():
    low = curve(2.5e9, 300e6, -100e6)
    lock, slope = bank.local_slope(V, low)
    assert math.isnan(lock)
    assert slope == pytest.approx(300e6 - 2 * 100e6 * 0.9, rel=1e-6)
    high = curve(3.5e9, 300e6, -100e6)
    lock, slope = bank.local_slope(V, high)
    assert math.isnan(lock)
    assert slope == pytest.approx(300e6 - 2 * 100e6 * 0.3, rel=1e-6)


def test_local_slope_sign():
    f = [3.1e9, 3.05e9, 2.99e9, 2.95e9, 2.9e9]
    lock, slope = bank.local_slope(V, f)
    assert slope < 0
    assert 0.6 > lock > 0.45


def test_local_slope_rejects_garbled_points():
    with pytest.raises(ValueError):
        bank.local_slope([0.3, 0.6], [2.9e9, 3.1e9])
    with pytest.raises(ValueError):
        bank.local_slope([0.3, 0.6, 0.45], [2.9e9, 3.1e9, 3.0e9])
    with pytest.raises(ValueError):
        bank.local_slope(V, [2.9e9, np.nan, 3.0e9, 3.1e9, 3.2e9])


def test_pwl_holds_until_each_change():
    text = bank.pwl([(0.0, 0.3, 0.0), (10.0, 0.45, 5.0), (40.0, 0.45, 5.0), (50.0, 0.6, 5.0)])
    assert text == "pwl(0.000n 0.3 10.000n 0.3 15.000n 0.45 50.000n 0.45 55.000n 0.6)"


def test_sweep_schedule_reads_every_point_once():
    holds, read = [], []
    for _, run_holds, repeated in bank.sweep_schedules(1.2):
        holds += run_holds
        first_change = next(i for i, h in enumerate(run_holds) if h["kind"] != "enable" and h["band"] != repeated) \
            if repeated is not None else 0
        read += run_holds[first_change:]
    assert holds[-1]["kind"] == "jump" and holds[-1]["band"] == 0 and holds[-2]["band"] == 15
    assert read[-1]["kind"] == "jump"
    changes = [(a["band"], b["band"]) for a, b in zip(holds, holds[1:]) if a["band"] != b["band"]]
    for before, after in zip(bank.ORDER, bank.ORDER[1:]):
        assert (before, after) in changes
    nominal = [h for h in read if h["supply"] == 1.2 and h["kind"] in ("enable", "band", "vctrl")]
    points = sorted((h["band"], h["vctrl"]) for h in nominal)
    assert points == sorted((b, v) for b in range(16) for v in bank.VCTRL)
    for h in holds:
        assert h["end"] > h["start"]


def test_value_at_a_parabola_and_a_line():
    f = curve(2.9e9, 300e6, -100e6)
    assert bank.value_at(V, f, 0.52) == pytest.approx(2.9e9 + 300e6 * 0.52 - 100e6 * 0.52 ** 2, rel=1e-12)
    line = [1.0 + 2.0 * v for v in V]
    assert bank.value_at(V, line, 0.3) == pytest.approx(1.6)
    assert bank.value_at(V, line, 0.9) == pytest.approx(2.8)


def test_value_at_rejects_points_outside():
    with pytest.raises(ValueError):
        bank.value_at(V, curve(1, 1, 1), 0.95)
    with pytest.raises(ValueError):
        bank.value_at(V, curve(1, 1, 1), math.nan)
    with pytest.raises(ValueError):
        bank.value_at(V[:2], [1, 2], 0.4)


def test_lock_schedule_steps_the_supply_at_the_lock_point():
    holds = bank.lock_schedule(8, 0.6123, 1.2)
    assert [h["supply"] for h in holds] == pytest.approx([1.2, 1.23, 1.17])
    assert all(h["vctrl"] == 0.6123 and h["band"] == 8 for h in holds)


def test_single_times_drops_repeats_only():
    data = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v": np.array([5.0, 6.0, 7.0, 8.0])}
    out = bank.single_times(data)
    assert list(out["time"]) == [0.0, 1.0, 2.0]
    assert list(out["v"]) == [5.0, 6.0, 8.0]
    with pytest.raises(ValueError):
        bank.single_times({"time": np.array([0.0, 2.0, 1.0]), "v": np.zeros(3)})
