"""Known answers for the bank bench's measurements on synthetic signals."""

import csv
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


def test_slope_at_a_parabola_and_a_line():
    f = curve(2.9e9, 300e6, -100e6)
    assert bank.slope_at(V, f, 0.6) / 1e6 == pytest.approx(300 - 2 * 100 * 0.6, abs=1e-6)
    assert bank.slope_at(V, f, 0.3) / 1e6 == pytest.approx(300 - 2 * 100 * 0.3, abs=1e-6)
    falling = [3.1e9 - 80e6 * v for v in V]
    assert bank.slope_at(V, falling, 0.52) / 1e6 == pytest.approx(-80, abs=1e-6)
    with pytest.raises(ValueError):
        bank.slope_at(V, f, 0.2)


TRACK = [0.1, 0.35, 0.55, 0.6, 0.65, 0.85, 1.1]


def test_reach_of_a_rising_and_a_falling_curve():
    # 100 MHz/V with a bend: 0.5 V below the centre reaches 50 + 10, above it 50 - 10 MHz
    rising = [3.0e9 + 100e6 * (v - 0.6) - 40e6 * (v - 0.6) ** 2 for v in TRACK]
    below, above = bank.reach(TRACK, rising, 0.6)
    assert below / 1e6 == pytest.approx(60, abs=1e-6) and above / 1e6 == pytest.approx(40, abs=1e-6)
    falling = [3.0e9 - 100e6 * (v - 0.6) - 40e6 * (v - 0.6) ** 2 for v in TRACK]
    below, above = bank.reach(TRACK, falling, 0.6)
    # now 1.1 V gives the frequency's bottom, 60 MHz below, and 0.1 V its top, 40 MHz above
    assert below / 1e6 == pytest.approx(60, abs=1e-6) and above / 1e6 == pytest.approx(40, abs=1e-6)


def test_reach_ends_where_the_curve_turns():
    # rises up to 0.85 V and falls back by 1.1 V: the top is the 0.85 V point
    f = [3.0e9 + 100e6 * (v - 0.6) for v in TRACK[:-1]] + [3.0e9]
    below, above = bank.reach(TRACK, f, 0.6)
    assert below / 1e6 == pytest.approx(50, abs=1e-6) and above / 1e6 == pytest.approx(25, abs=1e-6)


def test_reach_of_a_flat_curve_is_zero():
    assert bank.reach(TRACK, [3.0e9] * len(TRACK), 0.6) == (0.0, 0.0)


def test_reach_with_the_centre_between_points():
    # the fine curve's window ends about a vmid that is not a sweep point, from the parabola through its neighbours
    f = curve(2.9e9, 300e6, -100e6)
    middle = 2.9e9 + 300e6 * 0.55 - 100e6 * 0.55 ** 2
    below, above = bank.reach(V, f, 0.55)
    assert below / 1e6 == pytest.approx((middle - f[0]) / 1e6, abs=1e-6)
    assert above / 1e6 == pytest.approx((f[-1] - middle) / 1e6, abs=1e-6)


def test_reach_rejects_garbled_points():
    with pytest.raises(ValueError):
        bank.reach(TRACK, [3.0e9] * 6, 0.6)
    with pytest.raises(ValueError):
        bank.reach(TRACK, [3.0e9, np.nan, 3.0e9, 3.0e9, 3.0e9, 3.0e9, 3.0e9], 0.6)
    with pytest.raises(ValueError):
        bank.reach(TRACK, [3.0e9] * 7, 1.2)


def test_tracking_schedule_reads_both_curves_once():
    for vdd in (1.14, 1.2, 1.26):
        holds = bank.tracking_schedule(8, vdd)
        assert all(h["band"] == 8 and h["supply"] == vdd for h in holds)
        assert all(b["start"] == a["end"] for a, b in zip(holds, holds[1:]))
        fine = sorted(h["vctrl"] for h in holds if h["vtrack"] == vdd / 2)
        track = sorted(h["vtrack"] for h in holds if h["vctrl"] == bank.VMID)
        assert fine == pytest.approx([bank.VMID - 0.05, bank.VMID, bank.VMID + 0.05], abs=1e-12)
        centre = vdd / 2
        assert track == pytest.approx(sorted([0.1, 0.35, centre - 0.05, centre, centre + 0.05, 0.85, 1.1]), abs=1e-12)
        # each point is read once, and Kv2's points follow steps of at most 0.1 V
        assert len(holds) == len(fine) + len(track) - 1
        steps = {b["vtrack"]: abs(b["vtrack"] - a["vtrack"]) for a, b in zip(holds, holds[1:])}
        assert steps[vdd / 2 + 0.05] <= 0.1 + 1e-12 and steps[vdd / 2 - 0.05] <= 0.1 + 1e-12
        assert holds[0]["kind"] == "enable" and holds[0]["vtrack"] == vdd / 2


def tracking_readings(vdd, kv2, bend=0.0):
    """Readings of the tracking schedule on a fine curve of 130 MHz/V and a tracking curve of kv2 with a bend."""
    readings = []
    for h in bank.tracking_schedule(8, vdd):
        x = h["vtrack"] - vdd / 2
        f = 3.0e9 + 130e6 * (h["vctrl"] - bank.VMID) - 200e6 * (h["vctrl"] - bank.VMID) ** 2 + kv2 * x + bend * x * x
        readings.append(dict(h, f=f))
    return readings


@pytest.mark.parametrize("kv2", [90e6, -90e6])
def test_tracking_figures_rising_and_falling(kv2):
    # centre 0.57 V at ss: 0.47 V below it to 0.1 V and 0.53 V above it to 1.1 V, with the bend raising both ends
    figures = bank.tracking_figures(tracking_readings(1.14, kv2, bend=-30e6), 1.14)
    assert figures["kv1"] / 1e6 == pytest.approx(130, abs=1e-6)
    assert figures["kv2"] / 1e6 == pytest.approx(kv2 / 1e6, abs=1e-6)
    assert figures["ratio"] == pytest.approx(kv2 / 130e6, abs=1e-9)
    low_end = 90 * 0.47 + 30 * 0.47 ** 2
    high_end = 90 * 0.53 - 30 * 0.53 ** 2
    if kv2 > 0:
        assert figures["below"] / 1e6 == pytest.approx(low_end, abs=1e-6)
        assert figures["above"] / 1e6 == pytest.approx(high_end, abs=1e-6)
    else:
        # 1.1 V gives the bottom: 90 * 0.53 + 30 * 0.53^2 below; 0.1 V the top
        assert figures["below"] / 1e6 == pytest.approx(90 * 0.53 + 30 * 0.53 ** 2, abs=1e-6)
        assert figures["above"] / 1e6 == pytest.approx(90 * 0.47 - 30 * 0.47 ** 2, abs=1e-6)
    assert figures["f_centre"] / 1e6 == pytest.approx(3000, abs=1e-6)


def test_tracking_figures_need_every_reading():
    readings = tracking_readings(1.2, 90e6)
    for missing in range(len(readings)):
        with pytest.raises(ValueError):
            bank.tracking_figures(readings[:missing] + readings[missing + 1:], 1.2)
    with pytest.raises(ValueError):
        bank.tracking_figures(readings + readings[-1:], 1.2)
    # readings of another corner's centre do not pass for this one's
    with pytest.raises(ValueError):
        bank.tracking_figures(readings, 1.26)


def synthetic_frequency(h, vdd, kv2):
    """Bands 30 MHz apart about band 8 near 3.0 GHz, 130 MHz/V on vctrl, kv2 on vtrack, 10 MHz/V on the supply."""
    return (3.0e9 + 30e6 * (8 - h["band"]) + 130e6 * (h["vctrl"] - 0.6) - 100e6 * (h["vctrl"] - 0.6) ** 2
            + kv2 * (h["vtrack"] - vdd / 2) + 10e6 * (h["supply"] - vdd))


def fake_bench(monkeypatch, tmp_path, kv2, vdd=1.2, tracking=None, track_stress=1.4, tau=0.0):
    """main() on tones of 0.8 V whose frequency holds each hold's synthetic_frequency, reached with the time
    constant tau in the tracking holds; stress 1.3 V in every run but the tracking run's."""
    pairs = {("a", "b"): "xm1", ("a", "c"): "xm2"}
    monkeypatch.setattr(bank, "setting", lambda: ("h", [], tmp_path, vdd, None, {}, pairs))
    monkeypatch.setattr(bank, "deck", lambda *args: args[6])
    if tracking is not None:
        monkeypatch.setattr(bank, "tracking_schedule", tracking)

    def simulate(folder, name, holds, pair_list):
        step = 5e-12
        # ngspice writes the stop time as the last point
        t = np.arange(0, holds[-1]["end"] * 1e-9 + step / 2, step)
        f = np.full_like(t, synthetic_frequency(holds[0], vdd, kv2))
        for before, h in zip([holds[0]] + holds, holds):
            after = t >= h["start"] * 1e-9
            f_before, f_after = synthetic_frequency(before, vdd, kv2), synthetic_frequency(h, vdd, kv2)
            if h["kind"] == "track" and tau > 0:
                f[after] = f_after + (f_before - f_after) * np.exp(-(t[after] - h["start"] * 1e-9) / tau)
            else:
                f[after] = f_after
        v = 0.8 * np.sin(2 * np.pi * np.cumsum(f) * step)
        zeros = np.zeros_like(t)
        stress = track_stress if name == "tracking" else 1.3
        return dict(time=t, vdiff=v, ictrl=zeros, idd=zeros, vbias=zeros + 0.5), {0: stress, 1: 1.0}, 1.0

    monkeypatch.setattr(bank, "simulate", simulate)


@pytest.mark.parametrize("kv2", [100e6, -100e6])
def test_bench_prints_both_curves_figures(monkeypatch, tmp_path, capsys, kv2):
    fake_bench(monkeypatch, tmp_path, kv2)
    bank.main()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    # band 8 reaches 3.0 GHz at 0.6 V; the tracking curve is straight, 0.5 V either side of 0.6 V
    assert figures["kv1_vmid_mhz_v"] == pytest.approx(130, abs=0.1)
    assert figures["kv2_mhz_v"] == pytest.approx(kv2 / 1e6, abs=0.1)
    assert figures["gain_ratio"] == pytest.approx(kv2 / 130e6, abs=0.002)
    assert figures["track_below_mhz"] == pytest.approx(50, abs=0.02)
    assert figures["track_above_mhz"] == pytest.approx(50, abs=0.02)
    # the fine curve of band 8 from 0.6 V: 39 + 9 MHz down to 0.3 V, 39 - 9 MHz up to 0.9 V
    assert figures["fine_below_mhz"] == pytest.approx(48, abs=0.02)
    assert figures["fine_above_mhz"] == pytest.approx(30, abs=0.02)
    assert figures["stress_track_v"] == pytest.approx(1.4, abs=0)
    assert figures["stress_v"] == pytest.approx(1.4, abs=0)
    assert figures["track_unsettled_holds"] == 0 and figures["unsettled_holds"] == 0
    # the bank's own rows read the sweeps alone
    assert figures["f_low_ghz"] == pytest.approx(3.0 - 0.21 - 0.039 - 0.009, abs=1e-4)
    assert figures["f_high_ghz"] == pytest.approx(3.0 + 0.24 + 0.03, abs=1e-4)
    with open(tmp_path / "tracking.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 9
    assert sorted(float(r["vtrack_v"]) for r in rows if r["hold"] == "track") == [0.1, 0.35, 0.55, 0.65, 0.85, 1.1]
    assert "tracking" in (tmp_path / "summary.txt").read_text()


def test_bench_fails_on_a_missing_tracking_reading(monkeypatch, tmp_path, capsys):
    schedule = bank.tracking_schedule
    fake_bench(monkeypatch, tmp_path, 100e6, tracking=lambda band, vdd: schedule(band, vdd)[:-1])
    with pytest.raises(SystemExit) as stop:
        bank.main()
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert "tracking curve read at" in err and "track_below_mhz" not in out


def test_bench_keeps_the_sweeps_stress_above_the_tracking_runs(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, 100e6, track_stress=1.2)
    bank.main()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert figures["stress_v"] == pytest.approx(1.3, abs=0)
    assert figures["stress_track_v"] == pytest.approx(1.2, abs=0)


def test_bench_counts_tracking_holds_still_moving(monkeypatch, tmp_path, capsys):
    # With 30 ns the reading moves 2.1 % of its step over the last 10 ns of a 90 ns hold, 0.54 % of a 130 ns one
    # and 0.28 % of a 150 ns one. Below the centre that is 0.10 MHz at 0.55 V, 0.41 at 0.35 V (130 ns, from 1.1 V)
    # and 0.51 at 0.1 V, and above it under 0.07 MHz.
    fake_bench(monkeypatch, tmp_path, 100e6, tau=30e-9)
    bank.main()
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    assert figures["track_unsettled_holds"] == 2
    assert figures["unsettled_holds"] == 0
    summary = (tmp_path / "summary.txt").read_text()
    assert summary.count("over the last 10 ns of the tracking hold") == 2
    assert "hold at vtrack 0.350 V" in summary and "hold at vtrack 0.100 V" in summary


def source(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


def test_deck_drives_vtrack_in_every_run():
    subckts = {"vco": {"ports": list(bank.VCO_PORTS), "lines": []}}
    sweep = bank.deck("h", [], "vco.spice", subckts, 1.2, [("a", "b")], bank.sweep_schedules(1.2)[0][1], False)
    assert source(sweep, "vtrack") == "vtrack vtrack 0 pwl(0.000n 0.6)"
    holds = bank.tracking_schedule(8, 1.2)
    text = bank.deck("h", [], "vco.spice", subckts, 1.2, [("a", "b")], holds, False)
    # vctrl 0.55, 0.65 and 0.6 V at vtrack 0.6 V, then vtrack ramps 10 ns into each of its holds
    assert source(text, "vctrl").startswith("vctrl vctrl 0 pwl(0.000n 0.55 300.000n 0.55 305.000n 0.65 345.000n 0.65 "
                                            "350.000n 0.6)")
    assert source(text, "vtrack").startswith("vtrack vtrack 0 pwl(0.000n 0.6 390.000n 0.6 400.000n 0.55 480.000n 0.55 "
                                             "490.000n 0.65 630.000n 0.65 640.000n 0.85")
    assert source(text, "vtrack").endswith("1060.000n 0.35 1070.000n 0.1)")
    assert "xvco vdd_osc 0 en vctrl vtrack band0" in text
