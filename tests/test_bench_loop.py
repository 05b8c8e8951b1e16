import numpy as np
import pytest

from benches import loop

VDD = 1.2
PERIOD = 8e-9
EDGE = 50e-12


def clock(rises, stop, high=4e-9):
    """Corner points of a 0 to vdd clock rising at each time, so its mid-rail crossings are the times plus 25 ps."""
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + EDGE, rise + EDGE + high, rise + 2 * EDGE + high]
        values += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    values.append(0.0)
    return np.array(times), np.array(values)


def run_data(errors, cycles=20, missing=()):
    """Reference edges every 8 ns and feedback edges errors later, on one time axis."""
    ref = 2e-9 + PERIOD * np.arange(cycles)
    fdiv = [r + e for index, (r, e) in enumerate(zip(ref, errors)) if index not in missing]
    stop = ref[-1] + PERIOD
    t_ref, v_ref = clock(ref, stop)
    t_fdiv, v_fdiv = clock(fdiv, stop)
    time = np.union1d(t_ref, t_fdiv)
    return {"time": time, "v(ref)": np.interp(time, t_ref, v_ref), "v(fdiv)": np.interp(time, t_fdiv, v_fdiv)}


def decaying(first=150e-12, ratio=-0.6, cycles=20):
    return first * ratio ** np.arange(cycles)


# phase figures

def test_phase_figures_known_errors():
    errors = decaying()
    found, start, lock = loop.phase_figures(run_data(errors), VDD)
    np.testing.assert_allclose(found, errors, rtol=0, atol=1e-16)
    assert start == pytest.approx(150.0, abs=1e-6)
    # worst of the last 8 cycles is cycle 12
    assert lock == pytest.approx(150 * 0.6 ** 12, rel=1e-6)


def test_phase_figures_late_feedback_is_positive():
    found, _, _ = loop.phase_figures(run_data(decaying(first=150e-12)), VDD)
    assert found[0] > 0
    found, start, _ = loop.phase_figures(run_data(decaying(first=-150e-12)), VDD)
    assert found[0] < 0
    assert start == pytest.approx(150.0, abs=1e-6)


@pytest.mark.parametrize("last", [30e-12, -30e-12])
def test_phase_figures_lock_is_the_largest_in_both_orders(last):
    errors = np.full(20, 5e-12)
    errors[0] = 100e-12
    errors[-1] = last
    errors[-3] = -12e-12
    _, _, lock = loop.phase_figures(run_data(errors), VDD)
    assert lock == pytest.approx(30.0, abs=1e-6)
    errors[-1], errors[-3] = -12e-12, last
    _, _, lock = loop.phase_figures(run_data(errors), VDD)
    assert lock == pytest.approx(30.0, abs=1e-6)


def test_phase_figures_after_a_time_leave_earlier_edges_out():
    errors = decaying()
    errors[:3] = -100e-12
    found, start, lock = loop.phase_figures(run_data(errors), VDD, 2e-9 + 2.5 * PERIOD)
    np.testing.assert_allclose(found, errors[3:], rtol=0, atol=1e-16)
    assert start == pytest.approx(150 * 0.6 ** 3, rel=1e-6)
    assert lock == pytest.approx(150 * 0.6 ** 12, rel=1e-6)


def test_phase_figures_missing_feedback_edges_raise():
    with pytest.raises(ValueError):
        loop.phase_figures(run_data(decaying(), missing=(3, 4, 5)), VDD)


def test_phase_figures_too_few_cycles_raise():
    with pytest.raises(ValueError):
        loop.phase_figures(run_data(decaying(cycles=6), cycles=6), VDD)


# whole cycles

def test_whole_cycles_after_a_time():
    errors = decaying()
    found = loop.whole_cycles(run_data(errors), VDD, 2e-9 + 4.5 * PERIOD)
    np.testing.assert_allclose(found, errors[5:], rtol=0, atol=1e-16)


def test_whole_cycles_far_edge_raises():
    errors = decaying()
    with pytest.raises(ValueError):
        loop.whole_cycles(run_data(errors, missing=(9,)), VDD, 2e-9 + 4.5 * PERIOD)


def test_whole_cycles_too_few_raises():
    with pytest.raises(ValueError):
        loop.whole_cycles(run_data(decaying()), VDD, 2e-9 + 12.5 * PERIOD)


# settled spread

def test_settled_spread_of_the_last_cycles():
    errors = np.zeros(20)
    # a large error before the last 8 cycles is left out
    errors[11] = 50e-12
    errors[12:] = [1e-12, -3e-12, 2e-12, 4e-12, 0, 1e-12, -2e-12, 0]
    assert loop.settled_spread(errors) == pytest.approx(7e-12, abs=1e-18)
    assert loop.settled_spread(-errors) == pytest.approx(7e-12, abs=1e-18)
    assert loop.settled_spread(2 * errors) == pytest.approx(14e-12, abs=1e-18)


def test_settled_spread_too_few_cycles_raises():
    with pytest.raises(ValueError):
        loop.settled_spread([1e-12, 3e-12, 2e-12])


def test_settled_spread_nan_raises():
    with pytest.raises(ValueError):
        loop.settled_spread([1e-12] * 7 + [np.nan])


# step error

def test_step_error_known_answer():
    transistors = [100e-12, 50e-12, 20e-12]
    model = [100e-12, 60e-12, 10e-12, 99e-12]
    assert loop.step_error(transistors, model) == pytest.approx(10.0, rel=1e-9)
    assert loop.step_error([-t for t in transistors], [-m for m in model]) == pytest.approx(10.0, rel=1e-9)


def test_step_error_picks_the_largest_difference_in_both_orders():
    transistors = [100e-12, 50e-12, 20e-12, 5e-12]
    assert loop.step_error(transistors, [100e-12, 62e-12, 15e-12, 5e-12]) == pytest.approx(12.0, rel=1e-9)
    assert loop.step_error(transistors, [100e-12, 45e-12, 32e-12, 5e-12]) == pytest.approx(12.0, rel=1e-9)


def test_step_error_scales_with_the_first_error():
    assert loop.step_error([50e-12, 20e-12], [50e-12, 30e-12]) == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("transistors, model", [([100e-12], [100e-12]), ([100e-12, 50e-12, 20e-12], [100e-12, 50e-12]),
                                                ([0.0, 50e-12], [0.0, 50e-12])])
def test_step_error_bad_input_raises(transistors, model):
    with pytest.raises(ValueError):
        loop.step_error(transistors, model)


def test_step_error_nan_raises():
    with pytest.raises(ValueError):
        loop.step_error([100e-12, 50e-12], [100e-12, np.nan])


# pin ties

def test_bits_least_significant_first():
    assert loop.bits(8, 4) == "lo lo lo hi"
    assert loop.bits(1, 4) == "hi lo lo lo"
    assert loop.bits(2, 2) == "lo hi"


# reference edges from the pre-run

class Context:
    """A bench context whose run writes a given pre-run instead of simulating."""

    def __init__(self, folder, data):
        self.vdd = VDD
        self.folder = folder
        self.data = data

    def includes(self, *parents):
        return "* kit and netlists"

    def run(self, name, deck):
        names = ["time", "v(ref)", "v(fdiv)"]
        table = np.column_stack([self.data[key] for key in names])
        np.savetxt(self.folder / f"{name}.dat", table, fmt="%.12e", header=" ".join(names), comments="")
        return "RUN DONE\n"


def prerun(fdiv, delay):
    """fdiv crossing mid-rail at the given times and the reference mux following it after delay."""
    fdiv = np.asarray(fdiv)
    stop = fdiv[-1] + PERIOD
    t_ref, v_ref = clock(fdiv + delay - EDGE / 2, stop, high=1e-9)
    t_fdiv, v_fdiv = clock(fdiv - EDGE / 2, stop, high=1e-9)
    time = np.union1d(t_ref, t_fdiv)
    return {"time": time, "v(ref)": np.interp(time, t_ref, v_ref), "v(fdiv)": np.interp(time, t_fdiv, v_fdiv)}


def reference_edges(tmp_path, fdiv, delay=60e-12):
    return loop.reference_edges(Context(tmp_path, prerun(fdiv, delay)), 8, 1, 0.6, {"vbias": 0.55})


FDIV = np.array([1.0, 3.5, 7.0, 15.0, 23.0, 31.0, 39.0]) * 1e-9


def test_reference_edges_switch_after_the_last_edge_but_one(tmp_path):
    rises, switch, before = reference_edges(tmp_path, FDIV)
    np.testing.assert_allclose(before, FDIV[:6], rtol=0, atol=0.1e-12)
    assert switch == pytest.approx(32.0e-9, abs=0.1e-12)
    # 150 ps ahead of the pre-run's last edge, less the mux's 60 ps and the source's 25 ps
    assert rises[0] == pytest.approx(39.0e-9 - 235e-12, abs=0.1e-12)
    np.testing.assert_allclose(np.diff(rises), PERIOD, rtol=1e-9)
    assert len(rises) == loop.TRANSISTOR_CYCLES + 1


def test_reference_edges_later_mux_moves_them_earlier(tmp_path):
    early, _, _ = reference_edges(tmp_path, FDIV, 60e-12)
    late, _, _ = reference_edges(tmp_path, FDIV, 100e-12)
    assert early[0] - late[0] == pytest.approx(40e-12, abs=0.1e-12)


def test_reference_edges_settled_within_the_spread(tmp_path):
    # 0.075 MHz apart over the three cycles before the switch, against 0.2 MHz allowed
    fdiv = np.array([1.0, 3.5, 7.0, 15.0, 23.0002, 31.0002, 39.0002]) * 1e-9
    _, switch, _ = reference_edges(tmp_path, fdiv)
    assert switch == pytest.approx(32.0002e-9, abs=0.1e-12)


@pytest.mark.parametrize("fdiv, delay", [([1.0, 3.5, 7.0, 15.0, 23.0, 31.0, 39.0], 0.6e-9),
                                          ([1.0, 3.5, 7.0, 10.0, 13.0, 16.0, 19.0], 60e-12),
                                          ([1.0, 3.5, 7.0, 15.0, 23.0, 31.0], 60e-12),
                                          ([1.0, 3.5, 7.0, 15.0, 23.0, 31.0, 41.0], 60e-12),
                                          ([1.0, 9.0], 60e-12)])
def test_reference_edges_bad_prerun_raises(tmp_path, fdiv, delay):
    with pytest.raises(loop.BenchError):
        reference_edges(tmp_path, np.array(fdiv) * 1e-9, delay)


def test_reference_edges_unsettled_oscillator_raises(tmp_path):
    # 0.75 MHz apart: 8.000, 8.001 and 7.999 ns
    fdiv = np.array([1.0, 3.5, 7.0, 15.0, 23.001, 31.0, 39.0]) * 1e-9
    with pytest.raises(loop.BenchError, match="not settled"):
        reference_edges(tmp_path, fdiv)


# start offset

def test_start_offset_known_answer():
    fdiv = 1e-9 + 8.0024e-9 * np.arange(8)
    assert loop.start_offset(fdiv, 40e-9) == pytest.approx((24 / 8.0024e-9 - 3e9), rel=1e-9)
    assert loop.start_offset(fdiv, 40e-9) == pytest.approx(-0.8997e6, abs=100)


def test_start_offset_reads_the_cycles_before_the_time():
    # a fast first cycle and a slow one after the time are left out
    fdiv = np.cumsum([1e-9, 7.999e-9, PERIOD, PERIOD, PERIOD, 8.001e-9])
    assert loop.start_offset(fdiv, fdiv[4] + 1e-9) == pytest.approx(0, abs=1)
    assert loop.offsets(fdiv)[0] == pytest.approx(24 / 7.999e-9 - 3e9)


@pytest.mark.parametrize("fdiv, until", [([1e-9, 9e-9, 17e-9, 25e-9], 24e-9), ([1e-9, 9e-9, 17e-9, 29e-9], 30e-9),
                                         ([1e-9, 9e-9, np.nan, 25e-9], 30e-9)])
def test_start_offset_bad_input_raises(fdiv, until):
    with pytest.raises(ValueError):
        loop.start_offset(fdiv, until)


# filter hold

def hold_sources(text):
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip() and line[0] in "VS"}
    return lines


def test_hold_to_the_end_without_a_release():
    lines = hold_sources(loop.hold(VDD, 0.6084, None))
    assert lines["Vhold"] == "Vhold held 0 0.6084"
    assert lines["Vrelease"] == "Vrelease release 0 pwl(0 0 5e-11 1.2)"
    held = sorted(line.split()[1] for name, line in lines.items() if name.startswith("S"))
    # vctrl follows through R3
    assert held == ["xpll.vctrl_cp", "xpll.xlf.zero"]


def test_hold_released_at_the_switch():
    text = hold_sources(loop.hold(VDD, 0.6084, 40e-9))["Vrelease"]
    values = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    # open in the operating point, closed from 50 ps
    assert levels[0] == 0
    assert np.interp(0.05e-9, times, levels) == pytest.approx(VDD)
    assert np.interp(39.99e-9, times, levels) == pytest.approx(VDD)
    assert np.interp(40.05e-9, times, levels) == 0
    assert "vt=0.6 " in loop.hold(VDD, 0.6084, 40e-9)


def test_prerun_and_loop_decks_differ_in_the_reference_and_the_release():
    context = Context(None, None)
    state = {"vbias": 0.55, "xamp.peak": 0.3}
    prerun = loop.loop_deck(context, "run", 10, 1, 0.6084, state, loop.reference(VDD, [], None), 72e-9)
    closed = loop.loop_deck(context, "run", 10, 1, 0.6084, state, loop.reference(VDD, [39e-9], 32e-9), 72e-9,
                            release=32e-9)
    differ = [(a, b) for a, b in zip(prerun.splitlines(), closed.splitlines()) if a != b]
    assert len(prerun.splitlines()) == len(closed.splitlines())
    assert {a.split()[0] for a, _ in differ} == {"+", "Vselect", "Vrelease"}


# reference source

def sources(text):
    """Corner points of the reference and select sources in a reference's deck text."""
    found = {}
    for name in ("refsource", "selectsource"):
        line = text[text.index(f"{name} 0 pwl("):]
        body = line[line.index("(") + 1:line.index(")")].replace("+", " ")
        values = [float(word) for word in body.split()]
        found[name] = np.array(values[0::2]), np.array(values[1::2])
    return found


def test_reference_follows_fdiv_without_a_switch():
    found = sources(loop.reference(VDD, [], None))
    for times, levels in found.values():
        assert np.all(levels == 0)


def test_reference_source_after_the_switch():
    rises = [20e-9, 28e-9]
    found = sources(loop.reference(VDD, rises, 12e-9))
    times, levels = found["selectsource"]
    assert np.interp(11.9e-9, times, levels) == 0
    assert np.interp(12.1e-9, times, levels) == pytest.approx(VDD)
    times, levels = found["refsource"]
    assert np.all(levels[times < 20e-9] == 0)
    # mid-rail 25 ps after each rise, high for half a period
    assert np.interp(20.025e-9, times, levels) == pytest.approx(VDD / 2)
    assert np.interp(24.0e-9, times, levels) == pytest.approx(VDD)
    assert np.interp(24.025e-9, times, levels) == pytest.approx(VDD / 2)
    assert np.interp(28.025e-9, times, levels) == pytest.approx(VDD / 2)


# the loop run against the pre-run

def test_departure_of_equal_edges_is_zero():
    edges = np.array([1.0, 3.5, 7.0]) * 1e-9
    assert loop.departure(edges, np.append(edges, [15e-9, 23e-9]), 8e-9) == 0


@pytest.mark.parametrize("shift", [2e-12, -2e-12])
def test_departure_is_the_largest_difference(shift):
    expected = np.array([1.0, 3.5, 7.0]) * 1e-9
    found = expected + np.array([0.5e-12, shift, 0.0])
    assert loop.departure(expected, found, 8e-9) == pytest.approx(2e-12, abs=1e-18)


def test_departure_of_a_missing_or_extra_edge_is_infinite():
    expected = np.array([1.0, 3.5, 7.0]) * 1e-9
    assert loop.departure(expected, expected[[0, 2]], 8e-9) == float("inf")
    assert loop.departure(expected, np.append(expected, 7.5e-9), 8e-9) == float("inf")


@pytest.mark.parametrize("expected, found", [([], [1e-9]), ([1e-9, 9e-9], [1e-9, 9e-9]),
                                              ([1e-9, np.nan], [1e-9, 2e-9]), ([2e-9, 1e-9], [1e-9, 2e-9])])
def test_departure_bad_input_raises(expected, found):
    with pytest.raises(ValueError):
        loop.departure(expected, found, 8e-9)


def test_miscounts_of_regular_edges_are_none():
    fdiv = 5e-9 + PERIOD * np.arange(10) + np.linspace(0, 100e-12, 10)
    assert loop.miscounts(fdiv, 4e-9) == []


def test_miscounts_find_long_and_short_periods():
    # 36 and 23 clock cycles instead of 24, and one 100 ps long that still counts 24
    periods = [PERIOD, 1.5 * PERIOD, PERIOD, PERIOD - 1 / 3e9, PERIOD + 100e-12, PERIOD]
    fdiv = 5e-9 + np.concatenate([[0], np.cumsum(periods)])
    wrong = loop.miscounts(fdiv, 4e-9)
    assert [time for time, _ in wrong] == pytest.approx([fdiv[1], fdiv[3]], abs=1e-18)
    assert [period for _, period in wrong] == pytest.approx([12e-9, PERIOD - 1 / 3e9], abs=1e-18)


def test_miscounts_before_the_time_are_left_out():
    fdiv = np.array([1.0, 3.5, 7.0, 15.0, 23.0, 31.0]) * 1e-9
    assert loop.miscounts(fdiv, 6.5e-9) == []
    assert len(loop.miscounts(fdiv, 0.5e-9)) == 2


@pytest.mark.parametrize("fdiv", [[1e-9], [1e-9, np.nan, 17e-9], [9e-9, 1e-9, 17e-9]])
def test_miscounts_bad_input_raises(fdiv):
    with pytest.raises(ValueError):
        loop.miscounts(fdiv, 0.0)


class Curve:
    """A straight tuning curve, 2.95 GHz at 0.3 V and 100 MHz/V."""
    low, high = 0.3, 0.9

    def frequency(self, volts):
        return 2.95e9 + 1e8 * (volts - 0.3)

    def vctrl(self, hz):
        return 0.3 + (hz - 2.95e9) / 1e8


def test_settled_curve_spans_the_window_on_the_curve():
    pairs = [float(word) for word in loop.settled_curve(Curve(), points=5).split(",")]
    assert pairs[0::2] == pytest.approx([0.3, 0.45, 0.6, 0.75, 0.9])
    assert pairs[1::2] == pytest.approx([2.95, 2.965, 2.98, 2.995, 3.01])


def test_settled_curve_is_dense_by_default():
    assert len(loop.settled_curve(Curve()).split(",")) == 50


@pytest.mark.parametrize("error, expected", [([150e-12, 120e-12], 30e-12), ([-150e-12, -100e-12], 50e-12),
                                             ([150e-12, 170e-12], -20e-12), ([-150e-12, 40e-12], 190e-12)])
def test_correction_is_positive_toward_zero(error, expected):
    assert loop.correction(error) == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("error", [[150e-12], [], [0.0, 1e-12], [150e-12, np.nan]])
def test_correction_bad_input_raises(error):
    with pytest.raises(ValueError):
        loop.correction(error)


# lock point of the runs

def tuned(volts, hz):
    """What curve_lock_point reads of the oscillator's runs: band 8 searched, its tuning curve."""
    from types import SimpleNamespace
    bands = [None] * 16
    bands[8] = float(np.interp(0.6, volts, hz))
    return SimpleNamespace(band_hz=bands, calibration=SimpleNamespace(band=8),
                           shift_hz=float(np.interp(0.84, volts, hz)),
                           tuning=SimpleNamespace(volts=list(volts), hz=list(hz)), load_f=1e-12)


def test_curve_lock_point_of_a_straight_curve():
    volts = [0.3, 0.45, 0.6, 0.75, 0.9]
    osc = tuned(volts, [2.95e9 + 1e8 * (v - 0.3) for v in volts])
    assert loop.curve_lock_point(osc) == pytest.approx(0.8, abs=1e-6)


def test_curve_lock_point_follows_the_bend_between_points():
    # rising faster toward the top, so the curve lies below the chord and reaches 3 GHz above the chord's crossing
    volts = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    hz = 2.95e9 + 1e8 * (volts - 0.3) + 1e8 * (volts - 0.3) ** 2
    osc = tuned(volts, hz)
    chord = float(np.interp(3e9, hz, volts))
    exact = 0.3 + (-1 + np.sqrt(1 + 4 * 0.5)) / 2
    assert loop.curve_lock_point(osc) == pytest.approx(exact, abs=1e-4)
    assert loop.curve_lock_point(osc) > chord + 1e-3
