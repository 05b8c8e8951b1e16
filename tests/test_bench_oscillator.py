import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.signal import lfilter

from benches.blocks import oscillator
from benches.blocks.context import BenchError
from model import calibration

# one count of the search, in Hz
COUNT_HZ = 24 * 125e6 / 1024


def falling_counts(top, step=10):
    """Counts at vdd/2 of the 16 bands, a set bit lowering the frequency."""
    return {band: top - step * band for band in range(16)}


class Visited(dict):
    def __init__(self, values):
        super().__init__(values)
        self.order = []

    def __getitem__(self, band):
        self.order.append(band)
        return super().__getitem__(band)


# count

def test_count_at_the_target():
    assert oscillator.count(3.0e9) == 1024
    assert oscillator.count(1.5e9) == 512


def test_count_floors():
    assert oscillator.count(3.0e9 - 1e3) == 1023
    assert oscillator.count(3.0e9 + 5.5 * COUNT_HZ) == 1029
    assert oscillator.count(3.0e9 + 5.999 * COUNT_HZ) == 1029


# search

def test_search_visits_msb_first():
    counts = Visited(falling_counts(1100))
    assert oscillator.search(counts) == 8
    assert counts.order == [8, 12, 10, 9]


@pytest.mark.parametrize("shift", range(10))
def test_search_ends_on_the_nearest_band(shift):
    counts = falling_counts(1100 + shift)
    # nearest count to the target, 1,024
    nearest = min(abs(counts[band] - 1024) for band in range(16))
    assert abs(counts[oscillator.search(counts)] - 1024) == nearest
    assert abs(counts[oscillator.search(counts)] - 1024) <= 5


def test_search_threshold_is_the_target_less_half_a_step():
    assert oscillator.THRESHOLD == 1019
    counts = falling_counts(1099)
    assert counts[8] == 1019
    assert oscillator.search(counts) == 8
    counts = falling_counts(1098)
    assert counts[7] == 1028
    assert oscillator.search(counts) == 7


def test_search_steps_once_across_a_step():
    picks = [oscillator.search(falling_counts(top)) for top in range(1090, 1101)]
    assert picks == [7] * 9 + [8] * 2


@pytest.mark.parametrize("shift", np.linspace(0, 31e6, 16))
def test_search_and_calibration_agree_with_the_model(shift):
    frequencies = [3.0e9 * (1 - 0.0025) - 15.5e6 + shift + 31e6 * (8 - band) for band in range(16)]
    counts = {band: oscillator.count(frequency) for band, frequency in enumerate(frequencies)}
    assert oscillator.search(counts) == calibration.band_search(frequencies, 24, 125e6)[0]


def test_search_ends_of_the_range():
    assert oscillator.search(falling_counts(900)) == 0
    assert oscillator.search(falling_counts(1300)) == 15


def test_search_missing_band_raises():
    counts = falling_counts(1100)
    del counts[12]
    with pytest.raises(KeyError):
        oscillator.search(counts)


# pump code

@pytest.mark.parametrize("delta, code", [(19, 0), (14, 1), (11, 2), (9, 3)])
def test_pump_code_each_code(delta, code):
    assert oscillator.pump_code(1020, 1020 + delta) == code


def test_pump_code_tie_goes_low():
    # 3 * 16 and 4 * 16 both miss 56 by 8
    assert oscillator.pump_code(1000, 1016) == 0


def test_pump_code_order_of_counts():
    assert oscillator.pump_code(1020, 1034) == 1
    assert oscillator.pump_code(1034, 1020) == 0
    assert oscillator.pump_code(1020, 1029) == 3
    assert oscillator.pump_code(1029, 1020) == 0


# settled frequency

def edges_of(profile, stop, step=1e-12):
    """Rising edges of a clock whose frequency follows profile(t), from phase zero at t = 0."""
    t = np.arange(0.0, stop, step)
    f = profile(t)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * step)))
    return np.interp(np.arange(1, int(phase[-1]) + 1), phase, t)


def stepped(before, after, at):
    return lambda t: np.where(t < at, before, after)


def test_settled_frequency_steady():
    rising = edges_of(stepped(3.0e9, 3.0e9, 0.0), 90e-9)
    frequency, drift = oscillator.settled_frequency(rising, 80e-9)
    assert frequency == pytest.approx(3.0e9, rel=1e-6)
    assert abs(drift) < 1e3


@pytest.mark.parametrize("before, after", [(2.9e9, 3.0e9), (3.0e9, 2.9e9)])
def test_settled_frequency_sees_a_step(before, after):
    end = 80e-9
    rising = edges_of(stepped(before, after, end - oscillator.SEPARATION), end + 10e-9)
    frequency, drift = oscillator.settled_frequency(rising, end)
    assert frequency == pytest.approx(after, rel=1e-5)
    assert drift == pytest.approx(after - before, rel=1e-3)


def test_settled_frequency_too_few_edges_raises():
    rising = edges_of(stepped(3.0e9, 3.0e9, 0.0), 20e-9)
    with pytest.raises(ValueError):
        oscillator.settled_frequency(rising, 20e-9)
    with pytest.raises(ValueError):
        oscillator.frequency_before(rising[:24], 20e-9)


# mean charge

def test_mean_charge_of_a_steady_current_with_ripple():
    time = np.linspace(0, 120e-9, 120001)
    current = 2e-6 + 50e-6 * np.cos(2 * np.pi * 3e9 * time)
    # charge 2 uA * t, mean over 100 to 108 ns
    assert oscillator.mean_charge(time, current, 100e-9, 108e-9) == pytest.approx(2e-6 * 104e-9, rel=2e-3, abs=0)
    assert oscillator.mean_charge(time, -current, 100e-9, 108e-9) == pytest.approx(-2e-6 * 104e-9, rel=2e-3, abs=0)


def test_mean_charge_too_few_samples_raises():
    time = np.linspace(0, 120e-9, 121)
    with pytest.raises(ValueError):
        oscillator.mean_charge(time, np.ones_like(time), 100e-9, 108e-9)


# cycles between

def test_cycles_between_interpolates():
    rising = 1e-9 + 0.5e-9 * np.arange(21)
    assert oscillator.cycles_between(rising, 2.25e-9, 5.6e-9) == pytest.approx(6.7, abs=1e-9)
    assert oscillator.cycles_between(rising, 1e-9, 11e-9) == pytest.approx(20, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(0.5e-9, 5e-9), (2e-9, 11.5e-9), (5e-9, 2e-9), (3e-9, 3e-9)])
def test_cycles_between_outside_raises(start, stop):
    rising = 1e-9 + 0.5e-9 * np.arange(21)
    with pytest.raises(ValueError):
        oscillator.cycles_between(rising, start, stop)


def test_cycles_between_one_edge_raises():
    with pytest.raises(ValueError):
        oscillator.cycles_between([1e-9], 1e-9, 1e-9)


# local slope and crossing point

VOLTS = [0.3, 0.45, 0.6, 0.75, 0.9]
# slopes 1, 2, 3, 4 GHz/V
CURVE = [2.8e9, 2.95e9, 3.25e9, 3.7e9, 4.3e9]


@pytest.mark.parametrize("at, slope", [(0.5, 2e9), (0.6, 2e9), (0.61, 3e9), (0.2, 1e9), (1.0, 4e9)])
def test_local_slope(at, slope):
    assert oscillator.local_slope(VOLTS, CURVE, at) == pytest.approx(slope, rel=1e-9)


def test_local_slope_falling_curve_keeps_sign():
    assert oscillator.local_slope(VOLTS, CURVE[::-1], 0.5) == pytest.approx(-3e9, rel=1e-9)


@pytest.mark.parametrize("volts", [[0.6], VOLTS[::-1], [0.3, 0.3, 0.6, 0.75, 0.9]])
def test_local_slope_bad_points_raise(volts):
    with pytest.raises(ValueError):
        oscillator.local_slope(volts, CURVE[:len(volts)], 0.5)


def test_crossing_point():
    assert oscillator.crossing_point(VOLTS, CURVE, 3.0e9) == pytest.approx(0.475, abs=1e-12)
    assert oscillator.crossing_point(VOLTS, CURVE, 4.0e9) == pytest.approx(0.825, abs=1e-12)


@pytest.mark.parametrize("target", [2.7e9, 4.4e9])
def test_crossing_point_out_of_range_raises(target):
    with pytest.raises(ValueError):
        oscillator.crossing_point(VOLTS, CURVE, target)


def test_crossing_point_falling_curve_raises():
    with pytest.raises(ValueError):
        oscillator.crossing_point(VOLTS, CURVE[::-1], 3.0e9)


# tuning

VDD = 1.2
POINTS = [0.3, 0.45, 0.6, 0.75, 0.84, 0.9]


def test_tuning_points_hold_both_levels():
    assert oscillator.Oscillator.tuning_points(SimpleNamespace(vdd=VDD)) == pytest.approx(POINTS)


def settling_run(tau, settled_gain, frozen_gain, f0=2.9e9):
    """Tuning run of a first-order amplitude loop: the frozen gain at once, the rest through a pole at tau."""
    segments = [oscillator.Segment(8, POINTS[0], 0.0, 2 * oscillator.VCTRL_HOLD)]
    segments += [oscillator.Segment(8, volts, oscillator.VCTRL_RAMP, oscillator.VCTRL_HOLD) for volts in POINTS[1:]]
    corners, start = [(0.0, POINTS[0])], 0.0
    for previous, segment in zip([POINTS[0]] + POINTS, segments):
        segment.start = start
        corners += [(start, previous), (start + segment.ramp, segment.vctrl)]
        start += segment.ramp + segment.hold
    step = 0.5e-12
    t = np.arange(0.0, start + step / 2, step)
    vctrl = np.interp(t, *zip(*corners))
    a = math.exp(-step / tau)
    middle = np.concatenate(([vctrl[0]], 0.5 * (vctrl[1:] + vctrl[:-1])))
    lagged, _ = lfilter([1 - a], [1, -a], middle, zi=[a * vctrl[0]])
    f = f0 + frozen_gain * (vctrl - POINTS[0]) + (settled_gain - frozen_gain) * (lagged - POINTS[0])
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * step)))
    rising = np.interp(np.arange(1, int(phase[-1]) + 1), phase, t)
    readings = [oscillator.Reading(8, volts, f0 + settled_gain * (volts - POINTS[0]), 0.0, 0.0,
                                   {"vbias": 0.5 + 0.1 * volts})
                for volts in POINTS]
    return oscillator.Tuning(POINTS, readings, VDD, segments, rising)


@pytest.mark.parametrize("settled, frozen", [(170e6, 300e6), (300e6, 170e6)])
def test_amplitude_bandwidth_of_a_first_order_loop(settled, frozen):
    tau = 4e-9
    tuning = settling_run(tau, settled, frozen)
    assert tuning.amplitude_bandwidth(0.6, frozen) == pytest.approx(1 / (2 * math.pi * tau), rel=0.01)


def test_amplitude_bandwidth_of_a_faster_loop():
    tau = 1.5e-9
    tuning = settling_run(tau, 170e6, 250e6)
    assert tuning.amplitude_bandwidth(0.5, 250e6) == pytest.approx(1 / (2 * math.pi * tau), rel=0.01)


def test_amplitude_bandwidth_equal_gains_raise():
    tuning = settling_run(4e-9, 170e6, 175e6)
    with pytest.raises(BenchError):
        tuning.amplitude_bandwidth(0.6, 175e6)


def test_amplitude_bandwidth_wrong_side_raises():
    # frozen gain given on the wrong side of the settled one makes the time constant negative
    tuning = settling_run(4e-9, 170e6, 300e6)
    with pytest.raises(BenchError):
        tuning.amplitude_bandwidth(0.6, 100e6)


def tuning_with(charges=None, hz=CURVE):
    volts = VOLTS
    charges = charges if charges is not None else [0.0] * len(volts)
    readings = [oscillator.Reading(8, v, f, 0.0, q, {"vbias": 0.4 + v, "xamp.ramp": 1.0 - v})
                for v, f, q in zip(volts, hz, charges)]
    return oscillator.Tuning(volts, readings, VDD, [], np.array([]))


def test_tuning_load_of_a_rising_capacitance():
    # C = 0.9 pF + 0.2 pF/V * v, so the charge from zero is 0.9 pF * v + 0.1 pF/V * v^2
    charges = [0.9e-12 * v + 0.1e-12 * v * v for v in VOLTS]
    tuning = tuning_with(charges)
    assert tuning.load(0.6) == pytest.approx(1.02e-12, rel=1e-9, abs=0)
    assert tuning.load(0.7) == pytest.approx(1.04e-12, rel=1e-9, abs=0)
    assert tuning_with([-q for q in charges]).load(0.6) == pytest.approx(-1.02e-12, rel=1e-9, abs=0)


def test_tuning_load_of_a_falling_capacitance():
    charges = [1.2e-12 * v - 0.2e-12 * v * v for v in VOLTS]
    assert tuning_with(charges).load(0.6) == pytest.approx(0.96e-12, rel=1e-9, abs=0)


def test_tuning_readers():
    tuning = tuning_with()
    assert tuning.at(0.5) == 3.25e9
    assert tuning.lock_point(3.0e9) == pytest.approx(0.475, abs=1e-12)
    assert tuning.gain(0.5) == pytest.approx(2e9, rel=1e-9)
    state = tuning.state(0.525)
    assert state["vbias"] == pytest.approx(0.925, abs=1e-12)
    assert state["xamp.ramp"] == pytest.approx(0.475, abs=1e-12)


def test_tuning_at_missing_level_raises():
    with pytest.raises(BenchError):
        tuning_with().at(0.55)


# calibration

def test_calibration():
    counts = falling_counts(1100)
    result = oscillator.calibration(counts, (1034 + 0.5) * COUNT_HZ)
    assert (result.band, result.count_mid, result.count_shift, result.code) == (8, 1020, 1034, 1)


def test_calibration_code_from_the_chosen_band():
    counts = falling_counts(1105)
    # band 8 at 1025, a shift of 11 counts gives code 2
    result = oscillator.calibration(counts, (1036 + 0.5) * COUNT_HZ)
    assert (result.band, result.count_mid, result.count_shift, result.code) == (8, 1025, 1036, 2)


def test_calibration_without_a_kept_trial_raises():
    with pytest.raises(BenchError, match="band 1"):
        oscillator.calibration(falling_counts(1000), 1000 * COUNT_HZ)


# garbled input

RISING = 1e-9 + 0.5e-9 * np.arange(21)


def test_cycles_between_nan_edge_raises():
    rising = RISING.copy()
    rising[5] = np.nan
    with pytest.raises(ValueError):
        oscillator.cycles_between(rising, 2e-9, 5e-9)


def test_cycles_between_unsorted_edges_raise():
    rising = RISING.copy()
    rising[[1, 2]] = rising[[2, 1]]
    with pytest.raises(ValueError):
        oscillator.cycles_between(rising, 2e-9, 5e-9)


def test_settled_frequency_descending_edges_raise():
    with pytest.raises(ValueError):
        oscillator.settled_frequency(np.arange(120)[::-1] / 3e9, 40e-9)


def test_local_slope_unequal_lengths_raise():
    with pytest.raises(ValueError):
        oscillator.local_slope(VOLTS, CURVE[:3], 0.5)


def test_crossing_point_unequal_lengths_raise():
    with pytest.raises(ValueError):
        oscillator.crossing_point(VOLTS, CURVE[:3], 3.0e9)


def test_mean_charge_nan_raises():
    time = np.linspace(0, 120e-9, 1201)
    current = np.full_like(time, 2e-6)
    current[1050] = np.nan
    with pytest.raises(ValueError):
        oscillator.mean_charge(time, current, 100e-9, 108e-9)


def test_count_nan_raises():
    with pytest.raises(ValueError):
        oscillator.count(float("nan"))


# netlist text

NETLIST = """* two cells
.subckt vco_amp vdd vss en g_p g_n vbias ib
XM1 tail en vss vss sg13_lv_nmos w=1u l=1u ; tail
XM2 vbias g_p tail vss sg13_lv_nmos w=2u l=0.13u
.ends vco_amp
.SUBCKT vco vdd vss en vctrl w=1u
* a comment line
Xamp vdd vss en g_p g_n vbias ib vco_amp ; amplitude limit
R1 vctrl mid 1k
.ends vco
"""


def test_subcircuit_reads_ports_and_devices(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    ports, lines = oscillator.subcircuit(path, "vco")
    assert ports == ["vdd", "vss", "en", "vctrl"]
    assert lines == [["Xamp", "vdd", "vss", "en", "g_p", "g_n", "vbias", "ib", "vco_amp"], ["R1", "vctrl", "mid", "1k"]]
    ports, lines = oscillator.subcircuit(path, "vco_amp")
    assert ports == ["vdd", "vss", "en", "g_p", "g_n", "vbias", "ib"]
    assert lines[0] == ["XM1", "tail", "en", "vss", "vss", "sg13_lv_nmos", "w=1u", "l=1u"]


def test_subcircuit_missing_cell_raises(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(BenchError):
        oscillator.subcircuit(path, "vco_core")


def test_oscillator_leaves_frozen_moves_only_the_loop_output():
    loose = oscillator.oscillator_leaves(False).splitlines()
    frozen = oscillator.oscillator_leaves(True).splitlines()
    assert len(loose) == len(frozen)
    changed = [(a, b) for a, b in zip(loose, frozen) if a != b]
    assert len(changed) == 1
    a, b = changed[0]
    assert a.split()[-1] == "vco_amp" and "vbias" in a.split() and "vbias_amp" in b.split()
    assert "vbias" not in b.split()
    for line in loose:
        words = line.split()
        assert "vss" not in words and "en" not in words and "ib" not in words
