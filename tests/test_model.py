import control
import numpy as np
import pytest

from model import calibration, divider, loop, loop_filter, noise, oscillator, parameters, pump, run, startup
from model.parameters import Corner, Filter, Oscillator, Pump

TARGET = 3.0e9
COUNT_HZ = TARGET / 1024


def example_corner(gain=160e6, current=180e-6, band=8, offset=2e6, step=31e6, curvature=0.0,
                   amplitude_bandwidth=20e6, frozen_ratio=1.0, mismatch=0.02):
    """A plausible tt corner: Kvco 160 MHz/V at lock, -118 dBc/Hz at 1 MHz with a 300 kHz flicker corner."""
    bands = [TARGET + offset + step * (band - b) for b in range(16)]
    voltage = np.linspace(0.3, 0.9, 7)
    middle = bands[band]
    tuning = middle + gain * (voltage - 0.6) + curvature * (voltage - 0.6) ** 2
    offsets = np.logspace(3, 9, 61)
    flicker = 10 * np.log10((1 + 300e3 / offsets) / (1 + 300e3 / 1e6))
    phase_noise = -118 + 20 * np.log10(1e6 / offsets) + flicker
    currents = [45e-6 * (3 + code) * current / 180e-6 for code in range(4)]
    return Corner(
        name="tt", vdd=1.2, temp=27.0,
        oscillator=Oscillator(
            band_hz=bands, band=band, tuning_v=list(voltage), tuning_hz=list(tuning),
            shift_hz=float(middle + gain * 0.24 + curvature * 0.24 ** 2), gain_frozen_hz_v=gain * frozen_ratio,
            amplitude_bandwidth_hz=amplitude_bandwidth, noise_offset_hz=list(offsets),
            noise_dbc_hz=list(phase_noise), vctrl_load_f=1.5e-12),
        pump=Pump(up_a=[i * (1 + mismatch / 2) for i in currents], down_a=[i * (1 - mismatch / 2) for i in currents],
                  on_time_s=150e-12, offset_s=-5e-12, noise_a2_hz=3.2e-23, flicker_corner_hz=100e3),
        filter=Filter(r1_ohm=7.0e3, c1_f=140e-12, c2_f=3.0e-12, r3_ohm=3.2e3, c3_f=1.0e-12),
        reference_noise_dbc_hz=-150.0, divider_noise_dbc_hz=-150.0)


def second_order_figures(damping, natural_hz):
    """Closed-form -3 dB frequency and peaking of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    a = 1 + 2 * damping ** 2
    bandwidth = natural_hz * np.sqrt(a + np.sqrt(a ** 2 + 1))
    x = (np.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    peak = (1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x)
    return bandwidth, 10 * np.log10(peak)


# parameters

def test_parameters_round_trip(tmp_path):
    corner = example_corner()
    parameters.save(corner, tmp_path / "tt.json")
    assert parameters.load(tmp_path / "tt.json") == corner


def test_parameters_numpy_values_saved(tmp_path):
    corner = example_corner()
    corner.oscillator.band = np.int64(8)
    corner.oscillator.tuning_v = np.array(corner.oscillator.tuning_v)
    parameters.save(corner, tmp_path / "tt.json")
    loaded = parameters.load(tmp_path / "tt.json")
    assert loaded.oscillator.band == 8
    assert loaded.oscillator.tuning_v == pytest.approx(list(corner.oscillator.tuning_v), abs=0)


def test_parameters_missing_part_raises():
    data = parameters.to_dict(example_corner())
    del data["pump"]
    with pytest.raises(ValueError):
        parameters.from_dict(data)


def test_parameters_unknown_field_raises():
    data = parameters.to_dict(example_corner())
    data["filter"]["r2_ohm"] = 1.0
    with pytest.raises(TypeError):
        parameters.from_dict(data)


# transfer functions

@pytest.mark.parametrize("damping", [0.45, 0.7, 1.2])
def test_second_order_bandwidth_and_peaking(damping):
    natural = 2 * np.pi * 1.1e6
    loop_gain = control.tf([2 * damping * natural, natural ** 2], [1, 0, 0])
    closed = loop.closed_loop(loop_gain, 24)
    bandwidth, peaking = second_order_figures(damping, 1.1e6)
    assert loop.bandwidth_hz(closed) == pytest.approx(bandwidth, rel=1e-5)
    assert loop.peaking_db(closed) == pytest.approx(peaking, abs=1e-5)


def test_plan_filter_gives_plan_figures():
    corner = example_corner(gain=170e6)
    corner.oscillator.amplitude_bandwidth_hz = 1e9
    closed = loop.closed_loop(loop.open_loop(corner, 8, 1, 0.6), 24)
    assert loop.bandwidth_hz(closed) == pytest.approx(2.10e6, abs=0.02e6)
    assert loop.peaking_db(closed) == pytest.approx(0.90, abs=0.02)


def test_oscillator_transfer_ends():
    gain = oscillator.transfer(150e6, 200e6, 1.3e6)
    assert abs(gain(0)) == pytest.approx(150e6, rel=1e-9)
    assert abs(gain(2j * np.pi * 1e12)) == pytest.approx(200e6, rel=1e-4)
    assert abs(gain(2j * np.pi * 1.3e6)) == pytest.approx(abs((150e6 + 200e6 * 1j) / (1 + 1j)), rel=1e-9)


def test_filter_impedance_limits():
    values = Filter(r1_ohm=7e3, c1_f=140e-12, c2_f=3e-12, r3_ohm=3.2e3, c3_f=1e-12)
    impedance = loop_filter.impedance(values, 1.5e-12)
    low = 2 * np.pi * 1e2
    assert abs(impedance(1j * low)) == pytest.approx(1 / (low * 145.5e-12), rel=1e-3)
    s = 2j * np.pi * 2e6
    node = 1 / (1 / (7e3 + 1 / (s * 140e-12)) + s * 3e-12 + 1 / (3.2e3 + 1 / (s * 2.5e-12)))
    assert impedance(s) == pytest.approx(node / (1 + s * 3.2e3 * 2.5e-12), rel=1e-9)


def test_filter_negative_value_raises():
    with pytest.raises(ValueError):
        loop_filter.state_equations(Filter(r1_ohm=-7e3, c1_f=140e-12, c2_f=3e-12, r3_ohm=3.2e3, c3_f=1e-12), 0)


# pump

def test_pump_charge_late_and_early():
    # in fC: 200 uA or 180 uA alone for 100 ps, then 20 uA of mismatch for 150 ps
    assert pump.charge(100e-12, 200e-6, 180e-6, 150e-12, 0, 8e-9) * 1e15 == pytest.approx(20 + 3)
    assert pump.charge(-100e-12, 200e-6, 180e-6, 150e-12, 0, 8e-9) * 1e15 == pytest.approx(-18 + 3)


def test_pump_saturates_beyond_a_cycle():
    # in fC: 180 uA for the cycle less the reset pulse, 7.85 ns
    assert pump.charge(20e-9, 180e-6, 180e-6, 150e-12, 0, 8e-9) * 1e15 == pytest.approx(180 * 7.85)


@pytest.mark.parametrize("up, down", [(190e-6, 170e-6), (170e-6, 190e-6)])
def test_pump_settles_at_measured_offset(up, down):
    settings = Pump(up_a=[up] * 4, down_a=[down] * 4, on_time_s=300e-12, offset_s=-18e-12,
                    noise_a2_hz=0, flicker_corner_hz=0)
    skew = pump.skew(settings, 1)
    assert pump.charge(-18e-12, up, down, 300e-12, skew, 8e-9) == pytest.approx(0, abs=1e-24)
    assert pump.charge(-8e-12, up, down, 300e-12, skew, 8e-9) > 0


def test_pump_code_out_of_range_raises():
    with pytest.raises(ValueError):
        pump.currents(example_corner().pump, 4)


# oscillator

def test_tuning_slope_and_inverse():
    corner = example_corner(curvature=-60e6)
    tuning = oscillator.Tuning(corner.oscillator, 8)
    assert tuning.gain(0.6) == pytest.approx(160e6, rel=1e-3)
    assert tuning.gain(0.45) == pytest.approx(160e6 + 2 * 60e6 * 0.15, rel=5e-3)
    assert tuning.frequency(tuning.vctrl(TARGET)) == pytest.approx(TARGET, abs=1.0)


def test_tuning_of_another_band_moves_by_band_difference():
    corner = example_corner()
    tuning = oscillator.Tuning(corner.oscillator, 5)
    assert tuning.frequency(0.6) == pytest.approx(corner.oscillator.band_hz[5], abs=1.0)


@pytest.mark.parametrize("field, value", [
    ("tuning_hz", [3.1e9, 3.0e9, 2.9e9, 2.8e9, 2.7e9, 2.6e9, 2.5e9]),
    ("tuning_v", [0.3, 0.4, 0.5]),
    ("band_hz", [3e9] * 15),
])
def test_tuning_garbled_raises(field, value):
    corner = example_corner()
    setattr(corner.oscillator, field, value)
    with pytest.raises(ValueError):
        oscillator.Tuning(corner.oscillator, 8)


def test_lock_outside_curve_raises():
    corner = example_corner(offset=80e6)
    with pytest.raises(ValueError):
        oscillator.Tuning(corner.oscillator, 8).vctrl(TARGET)


# sampled loop

def linear_corner():
    """Matched pump with no reset pulse, straight tuning, the filter ten times slower."""
    corner = example_corner(gain=170e6, current=18e-6, mismatch=0.0, amplitude_bandwidth=0.2e6, frozen_ratio=1.3)
    corner.pump.on_time_s = 0.0
    corner.pump.offset_s = 0.0
    values = corner.filter
    values.c1_f, values.c2_f, values.c3_f = 10 * values.c1_f, 10 * values.c2_f, 10 * values.c3_f
    corner.oscillator.vctrl_load_f *= 10
    return corner


def test_sampled_step_matches_continuous():
    corner = linear_corner()
    closed = loop.closed_loop(loop.open_loop(corner, 8, 1, 0.6), 24)
    assert 0.15e6 < loop.bandwidth_hz(closed) < 0.3e6
    sampled = run.step_response(corner, 150e-12, 1500, band=8, code=1)
    times = np.arange(1500) / corner.f_ref
    response = control.step_response(control.feedback(1, loop.open_loop(corner, 8, 1, 0.6)), times)
    continuous = 150e-12 * np.squeeze(response.outputs)
    assert np.max(np.abs(sampled - continuous)) < 0.01 * 150e-12
    assert np.min(sampled) < -0.05 * 150e-12


def test_step_response_settles_at_offset():
    corner = example_corner()
    errors = run.step_response(corner, 150e-12, 4000)
    assert errors[0] == pytest.approx(150e-12, rel=1e-6, abs=0)
    assert errors[-1] == pytest.approx(-5e-12, abs=0.2e-12)


def test_sampled_loop_tracks_nonlinear_curve():
    corner = example_corner(curvature=-60e6, offset=14e6, amplitude_bandwidth=1.3e6, frozen_ratio=1.3)
    simulated = loop.Loop(corner, 8, 1)
    simulated.start(0.6, 0.0)
    errors = [simulated.step(24) for _ in range(3000)]
    assert errors[-1] == pytest.approx(-5e-12, abs=0.5e-12)
    assert simulated.state[2] == pytest.approx(simulated.lock_vctrl, abs=1e-4)


# band search and calibration

@pytest.mark.parametrize("shift", np.linspace(0, 31e6, 32))
def test_band_search_picks_nearest(shift):
    bands = [TARGET - 15.5e6 + shift + 31e6 * (8 - b) for b in range(16)]
    band, count, trials = calibration.band_search(bands, 24, 125e6)
    counts = [calibration.count(f, 24, 125e6) for f in bands]
    assert band == max(b for b in range(16) if counts[b] >= 1019)
    assert count == counts[band]
    assert -15.5e6 - COUNT_HZ <= bands[band] - TARGET <= 15.5e6 + COUNT_HZ
    nearest = int(np.argmin([abs(f - TARGET) for f in bands]))
    if abs(abs(bands[nearest] - TARGET) - 15.5e6) > 2 * COUNT_HZ:
        assert band == nearest
    assert [trial for trial, _, _ in trials][0] == 8


def test_band_search_threshold_is_the_target_less_half_a_step():
    assert calibration.TARGET_COUNTS == 1024
    assert calibration.THRESHOLD == 1019


@pytest.mark.parametrize("count, band", [(1019, 8), (1018, 7)])
def test_band_search_count_at_and_below_the_threshold(count, band):
    bands = [(count + 0.5 + 10 * (8 - b)) * COUNT_HZ for b in range(16)]
    assert calibration.band_search(bands, 24, 125e6)[0] == band


def test_band_search_steps_once_across_a_step():
    picks, counts = [], []
    for shift in np.linspace(0, 31e6, 64):
        bands = [TARGET - 15.5e6 + shift + 31e6 * (8 - b) for b in range(16)]
        picks.append(calibration.band_search(bands, 24, 125e6)[0])
        counts.append(calibration.count(bands[8], 24, 125e6))
    assert picks[0] == 7 and picks[-1] == 8
    assert np.count_nonzero(np.diff(picks)) == 1
    assert all((pick == 8) == (count >= 1019) for pick, count in zip(picks, counts))


def test_band_search_none_kept_takes_band_0_without_a_count():
    corner = example_corner(offset=-0.245e9)
    result = calibration.calibrate(corner)
    assert result.band == 0 and not result.failed
    assert all(not kept for _, _, kept in result.trials)
    # the gain is counted in band 1, the last trial, from its count at vdd/2
    trial, trial_count, _ = result.trials[-1]
    assert trial == result.gain_band == 1 and result.count_mid == trial_count
    assert result.count_shift == calibration.count(oscillator.Tuning(corner.oscillator, 1).shift_hz, 24, 125e6)
    assert result.code == calibration.pump_code(result.count_shift - result.count_mid)
    # the same cycles as a search that keeps a trial: four trials, then the gain count and the pump code
    assert result.cycles == 4 * (32 + 1024 + 3) + (256 + 1024 + 3 + 1)
    assert startup.reaches(corner, 0)
    assert startup.fail_cycles(corner, result) is None
    assert startup.lock_time_s(corner, result) < 50e-6


def test_band_0_too_slow_fails_at_the_lock_wait():
    corner = example_corner(offset=-1.0e9)
    result = calibration.calibrate(corner)
    assert result.band == 0 and not result.failed
    assert result.count_mid == result.trials[-1][1] < calibration.THRESHOLD
    assert result.cycles == 4 * (32 + 1024 + 3) + (256 + 1024 + 3 + 1)
    assert not startup.reaches(corner, 0)
    assert startup.fail_cycles(corner, result) == 125 + result.cycles + 2048 + 1
    with pytest.raises(RuntimeError, match="no lock"):
        startup.lock_time_s(corner, result)


def test_calibration_fails_when_band_15_is_too_fast():
    corner = example_corner(offset=1.0e9)
    result = calibration.calibrate(corner)
    assert result.failed and result.band == 15
    assert result.count_mid > calibration.TARGET_COUNTS + calibration.HALF_STEP_COUNTS
    assert result.cycles == 4 * (32 + 1024 + 3)
    assert startup.fail_cycles(corner, result) == 125 + result.cycles + 1
    with pytest.raises(RuntimeError, match="calibration failed"):
        startup.lock_time_s(corner, result)


def test_calibration_override_counts_its_band_alone():
    corner = example_corner()
    result = calibration.calibrate(corner, override=3)
    assert result.band == result.gain_band == 3 and not result.failed and result.trials == []
    assert result.count_mid == calibration.count(corner.oscillator.band_hz[3], 24, 125e6)
    assert result.cycles == (32 + 1024 + 3) + (256 + 1024 + 3 + 1)


def test_calibration_override_out_of_range_raises():
    with pytest.raises(ValueError):
        calibration.calibrate(example_corner(), override=16)


def test_band_search_wrong_length_raises():
    with pytest.raises(ValueError):
        calibration.band_search([3e9] * 15, 24, 125e6)


@pytest.mark.parametrize("delta, code", [(19, 0), (14, 1), (11, 2), (9, 3), (16, 0), (40, 0), (2, 3)])
def test_pump_code(delta, code):
    assert calibration.pump_code(delta) == code


@pytest.mark.parametrize("delta, code", [(19, 0), (14, 1), (11, 2), (9, 3)])
def test_calibration_picks_each_code(delta, code):
    corner = example_corner(offset=0.3 * COUNT_HZ)
    corner.oscillator.shift_hz = corner.oscillator.band_hz[8] + delta * COUNT_HZ
    result = calibration.calibrate(corner)
    assert result.band == 8
    assert result.count_shift - result.count_mid == delta
    assert result.code == code
    assert result.cycles == 4 * (32 + 1024 + 3) + (256 + 1024 + 3 + 1)


# lock detector

class Scripted:
    def __init__(self, errors):
        self.corner = example_corner()
        self.errors = iter(errors)

    def step(self, ratio):
        return next(self.errors)


def test_lock_needs_256_clean_cycles_after_last_flag():
    errors = [2e-9] * 5 + [0.1e-9] * 100 + [-1.5e-9] + [1.3e-9] * 300
    assert startup.lock_cycles(Scripted(errors)) == 106 + 256


def test_no_lock_raises():
    with pytest.raises(RuntimeError):
        startup.lock_cycles(Scripted([2e-9] * 500), cycles_limit=400)


def test_lock_time_counts_timeline():
    corner = example_corner()
    result = calibration.calibrate(corner)
    time = startup.lock_time_s(corner, result)
    assert time >= 1e-6 + (5520 + 256 + 3) * 8e-9 - 1e-12
    assert time < 50e-6
    assert startup.fail_cycles(corner, result) is None


def test_lock_after_the_wait_fails():
    corner = example_corner()
    result = calibration.calibrate(corner)
    closed = startup.closed_cycles(corner, result)
    assert closed is not None and closed < startup.LOCK_WAIT_CYCLES
    corner.filter.c1_f *= 100  # a loop too slow to lock within the wait
    slow = startup.closed_cycles(corner, result)
    assert slow is None
    assert startup.fail_cycles(corner, result) == 125 + result.cycles + 2048 + 1


# divider

def test_divider_spread_off_is_24():
    ratios = divider.Divider(spread=False)
    assert {ratios.next_ratio() for _ in range(100)} == {24}


def test_divider_triangle_mean_and_range():
    ratios = divider.Divider(spread=True)
    sequence = np.array([ratios.next_ratio() for _ in range(4 * divider.SPREAD_CYCLES)])
    assert sequence.min() >= 20 and sequence.max() <= 28
    assert np.mean(sequence[divider.SPREAD_CYCLES:]) == pytest.approx(24 - 0.06, abs=2e-3)
    lowest = np.mean(sequence[divider.SPREAD_CYCLES + 1800:divider.SPREAD_CYCLES + 2200])
    assert lowest == pytest.approx(24 - 0.12 * 0.95, abs=0.01)


# noise

def quiet(corner):
    corner.pump.noise_a2_hz = 1e-40
    corner.reference_noise_dbc_hz = -300
    corner.divider_noise_dbc_hz = -300
    return corner


def test_oscillator_noise_open_loop():
    corner = quiet(example_corner(current=1e-12))
    offsets = np.logspace(3, 9, 7)
    corner.oscillator.noise_offset_hz = list(offsets)
    corner.oscillator.noise_dbc_hz = list(-100 - 20 * np.log10(offsets / 1e5))
    _, parts = noise.jitter_s(corner, 8, 1, 0.6)
    density = 2 * 1e-10 * 1e10 / 4
    expected = np.sqrt(density * (1 / 10e3 - 1 / 100e6)) / (2 * np.pi * 1.5e9)
    assert parts["oscillator"] == pytest.approx(expected, rel=0.01, abs=0)


def test_reference_noise_through_second_order_loop():
    corner = example_corner(amplitude_bandwidth=1e9)
    corner.filter.c2_f, corner.filter.r3_ohm, corner.filter.c3_f = 1e-15, 1.0, 1e-15
    corner.oscillator.vctrl_load_f = 0.0
    corner.reference_noise_dbc_hz = -150
    up, down = pump.currents(corner.pump, 1)
    natural = np.sqrt(0.5 * (up + down) * 160e6 / (24 * 140e-12))
    damping = 0.5 * natural * 7e3 * 140e-12
    noise_bandwidth = 0.5 * natural * (damping + 1 / (4 * damping))
    _, parts = noise.jitter_s(corner, 8, 1, 0.6)
    expected = np.sqrt(2e-15 * 12 ** 2 * noise_bandwidth) / (2 * np.pi * 1.5e9)
    assert parts["reference"] == pytest.approx(expected, rel=0.03, abs=0)
    assert parts["divider"] == pytest.approx(expected, rel=0.03, abs=0)


def test_pump_noise_in_band():
    corner = example_corner(mismatch=0.0)
    frequency = np.array([10e3, 20e3])
    parts = noise.spectra(corner, 8, 1, 0.6, frequency)
    density = 3.2e-23 * 150e-12 * 125e6 * (1 + 100e3 / frequency)
    expected = density * (2 * np.pi / 180e-6) ** 2 * 12 ** 2
    np.testing.assert_allclose(parts["pump"], expected, rtol=0.01)


def test_resistor_noise_scales_with_temperature():
    corner = example_corner()
    _, cold = noise.jitter_s(corner, 8, 1, 0.6)
    corner.temp = 2 * (27 + 273.15) - 273.15
    _, hot = noise.jitter_s(corner, 8, 1, 0.6)
    assert hot["r1"] == pytest.approx(np.sqrt(2) * cold["r1"], rel=1e-6, abs=0)
    assert hot["oscillator"] == pytest.approx(cold["oscillator"], rel=1e-9, abs=0)


def test_noise_short_oscillator_curve_raises():
    corner = example_corner()
    corner.oscillator.noise_offset_hz = [1e5, 1e6]
    corner.oscillator.noise_dbc_hz = [-100, -120]
    with pytest.raises(ValueError):
        noise.jitter_s(corner, 8, 1, 0.6)


# figures

def test_example_figures():
    corner = example_corner()
    figures = run.figures(corner)
    assert set(figures) == {"lock_time_us", "bandwidth_mhz", "peaking_db", "jitter_ps", "peak_reduction_db"}
    assert 44.0 <= figures["lock_time_us"] < 50
    assert 1.8 < figures["bandwidth_mhz"] < 2.2
    assert 0.5 < figures["peaking_db"] < 1.2
    assert 0.1 < figures["jitter_ps"] < 0.5
    assert figures["peak_reduction_db"] == pytest.approx(16.1, abs=0.2)


def test_operating_points_span_the_reach():
    corner = example_corner()
    result = calibration.calibrate(corner)
    points = run.operating_points(corner, result)
    tuning = oscillator.Tuning(corner.oscillator, 8)
    above = 15.5e6 + COUNT_HZ + 14e6
    below = above + 15e6
    assert tuning.frequency(points[0]) == pytest.approx(TARGET, abs=1.0)
    assert tuning.frequency(points[1]) == pytest.approx(corner.oscillator.band_hz[8] - below, abs=1.0)
    assert tuning.frequency(points[-1]) == pytest.approx(corner.oscillator.band_hz[8] + above, abs=1.0)


@pytest.mark.parametrize("curvature, margin", [(-60e6, 48e6 + 5.4e6 - 47.4296875e6),
                                               (60e6, 48e6 - 5.4e6 - 47.4296875e6)])
def test_reach_margin_on_the_short_end(curvature, margin):
    # 160 MHz/V over 0.3 V either side, 5.4 MHz more on one side and less on the other, against a reach of
    # 47.43 MHz below and 32.43 MHz above
    corner = example_corner(curvature=curvature)
    result = calibration.calibrate(corner)
    assert result.band == 8
    assert run.reach_margin_hz(corner, result) == pytest.approx(margin, abs=1e3)


def test_reach_margin_short_curve_is_negative():
    corner = example_corner(gain=120e6)
    report = run.report(corner)
    assert report["reach_margin_mhz"] == pytest.approx(36.0 - 47.4296875, abs=1e-3)


def test_reach_margin_without_a_neighbour_raises():
    corner = example_corner()
    result = calibration.calibrate(corner)
    corner.oscillator.band_hz[7] = corner.oscillator.band_hz[9] = None
    with pytest.raises(ValueError, match="no neighbour"):
        run.reach_margin_hz(corner, result)


@pytest.mark.parametrize("curvature", [-60e6, 60e6])
def test_worst_bandwidth_is_furthest_from_target(curvature):
    corner = example_corner(curvature=curvature)
    report = run.report(corner)
    bandwidths = [row[1] for row in report["operating_points"][1:]]
    assert max(bandwidths) - min(bandwidths) > 0.3e6
    assert (bandwidths[0] > bandwidths[-1]) == (curvature < 0)
    worst = max(bandwidths, key=lambda value: abs(value - 2e6))
    assert report["figures"]["bandwidth_mhz"] == pytest.approx(worst / 1e6)
    assert report["figures"]["peaking_db"] == pytest.approx(max(row[2] for row in report["operating_points"]))
