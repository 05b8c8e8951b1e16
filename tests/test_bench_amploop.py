import math

import numpy as np
import pytest

from benches import amploop
from benches.blocks.context import BenchError

# the bench's .ac sweep, 40 points a decade from 100 kHz to 3 GHz
SWEEP = 10 ** np.arange(5, math.log10(3e9) + 1e-9, 1 / 40)


def first_order_plus_pole(dc, pole_hz, tau):
    """Envelope gain -1, a detector of gain dc with one pole, and the envelope's pole frequency."""
    response = dc / (1 + 1j * SWEEP / pole_hz)
    return -1.0, response, 1 / (2 * math.pi * tau)


def closed_form(dc, pole_hz, second_hz):
    """Crossover of dc / ((1 + jf/p1)(1 + jf/p2)), its phase margin, and the closed loop's 3 dB frequency."""
    square, linear = 1 / (pole_hz * second_hz) ** 2, 1 / pole_hz ** 2 + 1 / second_hz ** 2
    crossover = math.sqrt((-linear + math.sqrt(linear ** 2 - 4 * square * (1 - dc * dc))) / (2 * square))
    margin = 180 - math.degrees(math.atan(crossover / pole_hz) + math.atan(crossover / second_hz))
    # closed loop dc / (s^2 / (w1 w2) + s (1/w1 + 1/w2) + 1 + dc), its magnitude down by sqrt(2)
    total = 1 + dc
    roots = np.roots([square, (1 / pole_hz + 1 / second_hz) ** 2 - 2 * total / (pole_hz * second_hz), -total ** 2])
    bandwidth = math.sqrt(max(roots.real))
    return crossover, margin, bandwidth


@pytest.mark.parametrize("dc, pole_hz, tau", [(100.0, 1e6, 0.5e-9), (30.0, 2e6, 2e-9), (300.0, 0.3e6, 1e-9)])
def test_loop_figures_in_closed_form(dc, pole_hz, tau):
    gain, response, second_hz = first_order_plus_pole(dc, pole_hz, tau)
    crossover, margin, bandwidth = amploop.loop_figures(gain, tau, SWEEP, response)
    expected = closed_form(dc, pole_hz, second_hz)
    assert crossover == pytest.approx(expected[0], rel=0.01)
    assert margin == pytest.approx(expected[1], abs=0.5)
    # the 3 dB point is the first sweep point past it
    assert expected[2] <= bandwidth < expected[2] * 10 ** (1 / 40)


def test_loop_figures_known_numbers():
    gain, response, second_hz = first_order_plus_pole(100.0, 1e6, 0.5e-9)
    crossover, margin, _ = amploop.loop_figures(gain, 0.5e-9, SWEEP, response)
    # 100 MHz less the envelope pole's share, 90 degrees from the detector and 17 from the envelope
    assert crossover == pytest.approx(95.3e6, rel=0.01)
    assert margin == pytest.approx(73.9, abs=0.5)


def test_loop_figures_slower_envelope_lowers_the_margin():
    gain, response, _ = first_order_plus_pole(100.0, 1e6, 0.5e-9)
    _, fast, _ = amploop.loop_figures(gain, 0.5e-9, SWEEP, response)
    _, slow, _ = amploop.loop_figures(gain, 1e-9, SWEEP, response)
    assert fast - slow > 10


def test_loop_figures_gain_scales_crossover():
    gain, response, _ = first_order_plus_pole(100.0, 1e6, 0.1e-9)
    low = amploop.loop_figures(gain, 0.1e-9, SWEEP, response)[0]
    high = amploop.loop_figures(2 * gain, 0.1e-9, SWEEP, response)[0]
    assert high / low == pytest.approx(2.0, rel=0.02)


def test_loop_figures_positive_feedback_raises():
    gain, response, _ = first_order_plus_pole(100.0, 1e6, 0.5e-9)
    with pytest.raises(BenchError):
        amploop.loop_figures(-gain, 0.5e-9, SWEEP, response)
    with pytest.raises(BenchError):
        amploop.loop_figures(gain, 0.5e-9, SWEEP, -response)


def test_loop_figures_no_crossing_raises():
    gain, response, _ = first_order_plus_pole(0.5, 1e6, 0.5e-9)
    with pytest.raises(BenchError):
        amploop.loop_figures(gain, 0.5e-9, SWEEP, response)


# envelope

CARRIER = 3e9


def carrier_and_wave(amplitude, stop=20e-9, points=100):
    time = np.arange(0, stop, 1 / (CARRIER * points))
    carrier = 0.4 * np.sin(2 * np.pi * CARRIER * time)
    wave = 0.55 + amplitude(time) * np.sin(2 * np.pi * CARRIER * time + 0.3)
    return time, wave, carrier


def test_envelope_follows_a_ramp():
    ramp = lambda t: 0.1 + 0.1 * t / 20e-9
    time, wave, carrier = carrier_and_wave(ramp)
    centres, swing = amploop.envelope(time, wave, carrier, 2e-9, 18e-9)
    assert len(centres) == 48
    assert np.all((centres > 2e-9) & (centres < 18e-9))
    np.testing.assert_allclose(swing, ramp(centres), rtol=0.005)


def test_envelope_of_a_step_in_both_directions():
    for before, after in [(0.1, 0.2), (0.2, 0.1)]:
        time, wave, carrier = carrier_and_wave(lambda t: np.where(t < 10e-9, before, after))
        centres, swing = amploop.envelope(time, wave, carrier, 1e-9, 19e-9)
        assert np.mean(swing[centres < 9e-9]) == pytest.approx(before, rel=0.003)
        assert np.mean(swing[centres > 11e-9]) == pytest.approx(after, rel=0.003)


def test_envelope_too_few_cycles_raises():
    time, wave, carrier = carrier_and_wave(lambda t: 0.1 + 0 * t)
    with pytest.raises(BenchError):
        amploop.envelope(time, wave, carrier, 2e-9, 4e-9)


def test_envelope_coarse_samples_raise():
    time, wave, carrier = carrier_and_wave(lambda t: 0.1 + 0 * t, points=8)
    with pytest.raises(BenchError):
        amploop.envelope(time, wave, carrier, 2e-9, 18e-9)


# frequency

def test_frequency_reads_the_last_window():
    time = np.arange(0, 60e-9, 2e-12)
    f = np.where(time < 30e-9, 2.9e9, 3.1e9)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(time))))
    wave = 0.3 * np.sin(2 * np.pi * phase)
    assert amploop.frequency(time, wave, 28e-9) == pytest.approx(2.9e9, rel=1e-4)
    assert amploop.frequency(time, wave, 55e-9) == pytest.approx(3.1e9, rel=1e-4)


def test_frequency_of_a_flat_wave_raises():
    time = np.arange(0, 60e-9, 2e-12)
    with pytest.raises(ValueError):
        amploop.frequency(time, 0.1 + 0 * time, 55e-9)


# settle time

def first_order_step(step, tau=2e-9, start=10e-9):
    time = np.arange(0, 40e-9, 5e-12)
    wave = 0.6 + step * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, wave


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_settle_time_of_a_first_order_step(step):
    time, wave = first_order_step(step)
    assert amploop.settle_time(time, wave, 10e-9, 35e-9, 40e-9) == pytest.approx(2e-9, rel=0.005)


def test_settle_time_other_fraction():
    time, wave = first_order_step(0.01)
    # half way at tau ln 2
    assert amploop.settle_time(time, wave, 10e-9, 35e-9, 40e-9, 0.5) == pytest.approx(2e-9 * math.log(2), rel=0.005)


def test_settle_time_small_step_raises():
    time, wave = first_order_step(5e-5)
    with pytest.raises(BenchError):
        amploop.settle_time(time, wave, 10e-9, 35e-9, 40e-9)


def test_settle_time_empty_window_raises():
    time, wave = first_order_step(0.01)
    with pytest.raises(BenchError):
        amploop.settle_time(time, wave, 10e-9, 45e-9, 50e-9)


def test_settle_time_never_reached_raises():
    time, wave = first_order_step(0.01)
    with pytest.raises(BenchError):
        amploop.settle_time(time, wave, 10e-9, 35e-9, 40e-9, 1.5)


# garbled input

@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_loop_figures_nan_response_raises():
    gain, response, _ = first_order_plus_pole(100.0, 1e6, 0.5e-9)
    response[50] = np.nan
    with pytest.raises((BenchError, ValueError)):
        amploop.loop_figures(gain, 0.5e-9, SWEEP, response)


def test_loop_figures_unequal_lengths_raise():
    gain, response, _ = first_order_plus_pole(100.0, 1e6, 0.5e-9)
    with pytest.raises(ValueError):
        amploop.loop_figures(gain, 0.5e-9, SWEEP[:-3], response)


def test_envelope_unequal_lengths_raise():
    time, wave, carrier = carrier_and_wave(lambda t: 0.1 + 0 * t)
    with pytest.raises((BenchError, ValueError)):
        amploop.envelope(time, wave[:-100], carrier, 2e-9, 18e-9)


def test_settle_time_unequal_lengths_raise():
    time, wave = first_order_step(0.01)
    with pytest.raises((BenchError, ValueError, IndexError)):
        amploop.settle_time(time, wave[:-5], 10e-9, 35e-9, 40e-9)


# worst of bands

def test_worst_takes_each_figure_from_its_own_band():
    bands = {0: (55.0e6, 38.0), 8: (47.1e6, 55.0), 15: (40.2e6, 70.3)}
    assert amploop.worst(bands) == ((40.2e6, 15), (38.0, 0))


def test_worst_of_one_band_is_that_band():
    assert amploop.worst({8: (29.5e6, 85.4)}) == ((29.5e6, 8), (85.4, 8))


def test_worst_keeps_a_negative_margin():
    bands = {0: (61.0e6, -12.5), 8: (47.1e6, 55.0), 15: (40.2e6, 70.3)}
    assert amploop.worst(bands)[1] == (-12.5, 0)


def test_worst_of_no_band_raises():
    with pytest.raises(BenchError):
        amploop.worst({})


@pytest.mark.parametrize("figure", [(math.nan, 50.0), (40e6, math.nan), (math.inf, 50.0)])
def test_worst_of_a_band_with_no_figure_raises(figure):
    with pytest.raises(BenchError):
        amploop.worst({0: figure, 8: (47.1e6, 55.0)})


# band decks

def test_band_sources_carry_the_inverse_bits():
    for band in amploop.BANDS:
        lines = amploop.band_sources(1.2, band).splitlines()
        levels = [float(line.split()[-1]) for line in lines if line.startswith("Vbin")]
        assert levels == [0.0 if band >> bit & 1 else 1.2 for bit in range(4)]


class Corner:
    vdd = 1.2

    def includes(self, *parents):
        return "* includes"


def stop_ns(deck):
    return float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2].rstrip("n"))


def test_closed_deck_steps_vctrl_only_with_sides():
    bare = amploop.closed_deck(Corner(), 0.6, 0, sides=False)
    assert "* amplitude loop closed, band 0" in bare
    assert "Vctrl vctrl 0 0.6\n" in bare
    assert stop_ns(bare) == amploop.T_SETTLE
    full = amploop.closed_deck(Corner(), 0.6, 8, sides=True)
    assert "Vctrl vctrl 0 pwl(" in full
    assert stop_ns(full) == amploop.T_SETTLE + 2 * amploop.T_SIDE


def test_frozen_deck_ends_with_the_vbias_step_without_sides():
    bare = amploop.frozen_deck(Corner(), 0.6, 0.45, 15, sides=False)
    assert "* vbias frozen, band 15" in bare
    assert "Vctrl vctrl 0 0.6\n" in bare
    assert stop_ns(bare) == amploop.T_FROZEN + amploop.T_ENVELOPE
    full = amploop.frozen_deck(Corner(), 0.6, 0.45, 8, sides=True)
    assert stop_ns(full) == amploop.T_FROZEN + amploop.T_ENVELOPE + 2 * amploop.T_FROZEN_SIDE


# refined envelope

def test_refined_envelope_takes_out_the_time_step():
    # The step beats against the carrier, and a sample misses the crest by up to 1 - cos(pi / 46) of the swing.
    time, wave, carrier = carrier_and_wave(lambda t: 0.1 + 0 * t, points=46.3)
    _, plain = amploop.envelope(time, wave, carrier, 2e-9, 18e-9)
    _, fine = amploop.envelope(time, wave, carrier, 2e-9, 18e-9, refine=True)
    assert np.max(np.abs(plain - 0.1)) > 1e-3 * 0.1
    np.testing.assert_allclose(fine, 0.1, rtol=1e-5)


def test_vertex_of_a_parabola_on_uneven_steps():
    time = np.array([0.0, 1.0, 3.5, 4.0])
    wave = 2.0 - 0.3 * (time - 1.7) ** 2
    assert amploop.vertex(time, wave, 1) == pytest.approx(2.0, abs=1e-12)


def test_vertex_keeps_a_sample_that_is_no_extreme():
    time = np.arange(4.0)
    wave = np.array([0.0, 1.0, 2.0, 3.0])
    assert amploop.vertex(time, wave, 2) == 2.0
    assert amploop.vertex(time, wave, 3) == 3.0


# ringing of the closed run

LEVEL = 1.2


def second_order_step(damping, frequency=60e6, amplitude=0.5, stop=150e-9, step=0.33e-9):
    """Envelope at each carrier cycle: the level and a natural response of a pole pair of known damping."""
    centres = np.arange(step / 2, stop, step)
    natural = 2 * math.pi * frequency / math.sqrt(1 - damping ** 2)
    decay = damping * natural
    return centres, LEVEL + amplitude * np.exp(-decay * centres) * np.cos(2 * math.pi * frequency * centres)


def preset(centres):
    """The preset's large-signal start, a dip unlike any pole pair's response."""
    return -0.6 * np.exp(-((centres - 4e-9) / 2e-9) ** 2)


@pytest.mark.parametrize("damping", [0.05, 0.1, 0.2, 0.3, 0.35])
def test_ringing_reads_a_known_damping(damping):
    centres, swing = second_order_step(damping)
    ring = amploop.ringing(centres, swing + preset(centres))
    assert ring.peaks >= amploop.RING_PEAKS
    assert ring.damping == pytest.approx(damping, rel=0.03)
    # peak times fall on carrier cycles, a third of a ns apart
    assert ring.frequency == pytest.approx(60e6, rel=0.02)
    assert ring.margin == pytest.approx(amploop.second_order_margin(damping), abs=0.5)
    assert ring.ratio == pytest.approx(math.exp(-2 * math.pi * damping / math.sqrt(1 - damping ** 2)), rel=0.03)


def test_ringing_reads_only_after_the_large_signal_start():
    centres, swing = second_order_step(0.1)
    bare = amploop.ringing(centres, swing)
    started = amploop.ringing(centres, swing + preset(centres))
    assert started.margin == pytest.approx(bare.margin, abs=0.01)
    # the last peak of a tenth of the level or more is that of the response near 60 ns
    excess = np.abs(swing - LEVEL)
    last_large = centres[np.flatnonzero(excess >= amploop.SMALL_SIGNAL * LEVEL)[-1]]
    assert last_large < started.start < last_large + 1 / 60e6


def test_ringing_like_band_0_at_ff():
    # 0.82 of each peak kept a period at 65 MHz, small only from about 120 ns
    centres, swing = second_order_step(0.0308, frequency=65.3e6, amplitude=0.53)
    ring = amploop.ringing(centres, swing + preset(centres))
    assert ring.start > 110e-9 and ring.peaks >= amploop.RING_PEAKS
    assert ring.ratio == pytest.approx(0.824, abs=0.01)
    assert ring.margin == pytest.approx(3.53, abs=0.2)


@pytest.mark.parametrize("damping, margin", [(0.0, 0.0), (0.1, 11.42), (0.5, 51.83), (0.7, 65.16), (-0.1, -11.42)])
def test_second_order_margin_known_numbers(damping, margin):
    assert amploop.second_order_margin(damping) == pytest.approx(margin, abs=0.01)


def test_ringing_of_an_overdamped_response_reads_no_margin():
    centres = np.arange(0.165e-9, 150e-9, 0.33e-9)
    swing = LEVEL - 0.5 * np.exp(-centres / 12e-9) + 0.2 * np.exp(-centres / 3e-9)
    ring = amploop.ringing(centres, swing)
    assert ring.peaks == 0 and ring.margin is None
    assert "no peak of 2 mV" in amploop.quiet(15, ring)


def test_ringing_with_too_few_peaks_reads_no_margin():
    # Half a period keeps 0.095, so after the first peak of 0.5 V two lie between a tenth of the level and the floor.
    centres, swing = second_order_step(0.6)
    ring = amploop.ringing(centres, swing)
    assert ring.peaks == 2 and ring.margin is None
    words = amploop.quiet(8, ring)
    assert words.startswith("band 8:") and "2 peaks" in words and "fewer than the 3" in words
    assert "=" not in words


def test_ringing_under_the_floor_reads_no_margin():
    centres = np.arange(0.165e-9, 150e-9, 0.33e-9)
    noise = np.random.default_rng(7).uniform(-0.5e-3, 0.5e-3, len(centres))
    ripple = 1.5e-3 * np.cos(2 * math.pi * 60e6 * centres)
    swing = LEVEL + np.where(centres < 10e-9, -0.4, 0.0) + noise + ripple
    ring = amploop.ringing(centres, swing)
    assert ring.peaks == 0 and ring.margin is None


def test_growing_ringing_reads_a_negative_margin():
    centres, swing = second_order_step(-0.05, amplitude=0.2e-3)
    ring = amploop.ringing(centres, swing + preset(centres))
    assert ring.margin == pytest.approx(amploop.second_order_margin(-0.05), abs=0.5)
    assert ring.margin < 0


def test_slow_ringing_reads_from_its_late_peaks():
    # the envelope still moves more than a tenth in the last 50 ns, but five peaks below it follow
    centres, swing = second_order_step(0.035)
    ring = amploop.ringing(centres, swing + preset(centres))
    assert ring.start > 100e-9 and ring.peaks >= amploop.RING_PEAKS
    assert ring.margin == pytest.approx(amploop.second_order_margin(0.035), abs=0.2)


# slow ringing with too few late peaks, ringing that never settles, a short run, no large-signal start
@pytest.mark.parametrize("damping, shape, with_preset", [
    (0.03, {}, True),
    (0.0, {"amplitude": 0.3}, False),
    (0.1, {"stop": 90e-9}, True),
    (0.1, {"amplitude": 0.1}, False),
])
def test_unreadable_ringing_raises(damping, shape, with_preset):
    centres, swing = second_order_step(damping, **shape)
    with pytest.raises(BenchError):
        amploop.ringing(centres, swing + preset(centres) if with_preset else swing)


def test_ringing_unequal_lengths_raise():
    centres, swing = second_order_step(0.1)
    with pytest.raises(BenchError):
        amploop.ringing(centres, swing[:-3])


def closed_run(damping, stop=150e-9, points=46):
    """Differential tank voltage of a closed run whose envelope rings with the given damping."""
    time = np.arange(0, stop + 1e-12, 1 / (CARRIER * points))
    natural = 2 * math.pi * 60e6 / math.sqrt(1 - damping ** 2)
    amplitude = LEVEL + preset(time) + 0.5 * np.exp(-damping * natural * time) * np.cos(2 * math.pi * 60e6 * time)
    return time, amplitude * np.sin(2 * math.pi * CARRIER * time)


def test_closed_ringing_reads_the_carrier_envelope():
    time, differential = closed_run(0.1)
    ring = amploop.closed_ringing(time, differential, 150e-9)
    assert ring.margin == pytest.approx(amploop.second_order_margin(0.1), abs=0.5)


def test_closed_ringing_of_a_run_that_stops_early_raises():
    time, differential = closed_run(0.1, stop=120e-9)
    with pytest.raises(BenchError):
        amploop.closed_ringing(time, differential, 150e-9)


def test_closed_ringing_of_a_garbled_run_raises():
    time, differential = closed_run(0.1)
    differential[5000] = np.nan
    with pytest.raises((BenchError, ValueError)):
        amploop.closed_ringing(time, differential, 150e-9)


# the row's margin

def test_lesser_margin_takes_the_ringing_where_it_reads_less():
    rung = amploop.Ringing(96e-9, 7, 0.764, 66.3e6, 0.043, 4.9)
    assert amploop.lesser_margin(45.4, rung) == 4.9
    assert amploop.lesser_margin(3.0, rung) == 3.0


def test_lesser_margin_of_a_quiet_band_is_the_broken_loop():
    assert amploop.lesser_margin(83.5, amploop.Ringing(113e-9, 0)) == 83.5
    assert amploop.lesser_margin(83.5, amploop.Ringing(113e-9, 2)) == 83.5
