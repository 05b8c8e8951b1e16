import numpy as np
import pytest

from benches import divdrive, mmd

VDD = 1.2
PERIOD = 1 / divdrive.F_IN
RESET = mmd.RESET_NS * 1e-9
STEP = 1e-12


def pulses(time, rising, width):
    """A clock high for width after each rising edge, with 20 ps ramps."""
    wave = np.zeros_like(time)
    for edge in rising:
        up = np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
        down = np.clip((time - edge - width) / 20e-12 + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def run(lengths, q_lengths=None, programmed=None):
    """fdiv with periods of the given input cycles after a first edge, p set at each fdiv edge for the period
    that starts at the next edge, and q at two cycles unless given. p follows the lengths unless given."""
    programmed = [length - 16 for length in lengths] if programmed is None else programmed
    first = RESET + 0.5e-9
    rising = first + PERIOD * np.concatenate(([0], np.cumsum(lengths)))
    stop = rising[-1] + 2e-9
    time = np.arange(0, stop, STEP)
    wave = {"time": time, "fdiv": pulses(time, rising, 1e-9)}
    # the period from edge k follows the p set at edge k - 1
    p = np.full_like(time, float(divdrive.FIRST))
    for k, edge in enumerate(rising[:-1]):
        p[time > edge + 0.1e-9] = programmed[k + 1] if k + 1 < len(programmed) else divdrive.FIRST
    for bit in range(4):
        wave[f"p{bit}"] = VDD * ((p.astype(int) >> bit) & 1)
    q_rising = 0.3e-9 + PERIOD * np.concatenate(([0], np.cumsum(q_lengths))) if q_lengths is not None else \
        np.arange(0.3e-9, stop, 2 * PERIOD)
    wave["q"] = pulses(time, q_rising, PERIOD)
    return wave, stop


def alternating(count):
    return [16 + (divdrive.FIRST, divdrive.SECOND)[k % 2] for k in range(count)]


CHECKED_SPAN = mmd.SKIPPED + divdrive.CHECKED + 2


def test_right_lengths_count_no_error():
    wave, stop = run(alternating(CHECKED_SPAN))
    errors, periods, start, end = divdrive.count_errors(wave, VDD, stop)
    assert errors == 0
    # twelve fdiv periods and the q periods between start and end
    assert periods == divdrive.CHECKED + int((end - start) * divdrive.F_IN / 2) - 1


def test_one_cycle_swallowed_is_one_error():
    lengths = alternating(CHECKED_SPAN)
    lengths[5] -= 1
    wave, stop = run(lengths, programmed=[length - 16 for length in alternating(CHECKED_SPAN)])
    assert divdrive.count_errors(wave, VDD, stop)[0] == 1


def test_lengths_swapped_against_p_are_all_wrong():
    # p says 11 where the period is 20 and 4 where it is 27
    lengths = [16 + (divdrive.SECOND, divdrive.FIRST)[k % 2] for k in range(CHECKED_SPAN)]
    wave, stop = run(lengths, programmed=[length - 16 for length in alternating(CHECKED_SPAN)])
    assert divdrive.count_errors(wave, VDD, stop)[0] == divdrive.CHECKED


def test_div2_skipping_an_edge_counts():
    count = 200
    wave, stop = run(alternating(CHECKED_SPAN), q_lengths=[2] * 60 + [3] + [2] * count)
    assert divdrive.count_errors(wave, VDD, stop)[0] == 1


def test_stopped_divider_counts_every_missing_period():
    wave, stop = run(alternating(CHECKED_SPAN))
    wave["fdiv"] = np.zeros_like(wave["time"])
    wave["q"] = np.full_like(wave["time"], VDD)
    errors, periods, _, _ = divdrive.count_errors(wave, VDD, stop)
    assert errors == periods


def test_p_between_levels_fails():
    wave, stop = run(alternating(CHECKED_SPAN))
    wave["p2"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(ValueError, match="no logic level"):
        divdrive.count_errors(wave, VDD, stop)


def test_wrong_lengths_known_answer():
    rising = np.array([0, 20, 47, 67, 95]) * PERIOD
    assert divdrive.wrong_lengths(rising, [20, 27, 20, 27], divdrive.F_IN) == 1
    assert divdrive.wrong_lengths(rising, [27, 20, 27, 20], divdrive.F_IN) == 4
    # a fifth of a cycle late is within the tolerance, a third is not
    assert divdrive.wrong_lengths(np.array([0, 2.2]) * PERIOD, [2], divdrive.F_IN) == 0
    assert divdrive.wrong_lengths(np.array([0, 2.34]) * PERIOD, [2], divdrive.F_IN) == 1


def test_wrong_lengths_rejects_bad_edges():
    with pytest.raises(ValueError, match="ascend"):
        divdrive.wrong_lengths(np.array([0, 2, 1]) * PERIOD, [2, 2], divdrive.F_IN)
    with pytest.raises(ValueError, match="expected lengths"):
        divdrive.wrong_lengths(np.array([0, 2]) * PERIOD, [2, 2], divdrive.F_IN)


def sine_clock(tops):
    """One sine cycle an input period between 0.1 V and each top."""
    time = np.arange(0, len(tops) * PERIOD + STEP / 2, STEP)
    index = np.minimum((time / PERIOD).astype(int), len(tops) - 1)
    top = np.asarray(tops)[index]
    return time, 0.1 + (top - 0.1) * (0.5 - 0.5 * np.cos(2 * np.pi * time / PERIOD))


@pytest.mark.parametrize("tops", [[1.2, 1.1, 0.93, 1.2], [0.93, 1.2, 1.1, 1.2]])
def test_rail_levels_picks_the_lowest_top(tops):
    time, clock = sine_clock(tops)
    top, bottom = divdrive.rail_levels(time, clock, 0.0, 3 * PERIOD, PERIOD)
    assert top == pytest.approx(0.93, abs=2e-3)
    assert bottom == pytest.approx(0.1, abs=2e-3)


@pytest.mark.parametrize("lifted", [0, 2])
def test_rail_levels_picks_the_highest_bottom(lifted):
    time, clock = sine_clock([1.2] * 3)
    inside = (time >= lifted * PERIOD) & (time < (lifted + 1) * PERIOD)
    clock[inside] = np.maximum(clock[inside], 0.3)
    top, bottom = divdrive.rail_levels(time, clock, 0.0, 3 * PERIOD, PERIOD)
    assert top == pytest.approx(1.2, abs=2e-3)
    assert bottom == pytest.approx(0.3, abs=1e-9)


def test_rail_levels_rejects_garbled_input():
    time, clock = sine_clock([1.2] * 3)
    clock[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        divdrive.rail_levels(time, clock, 0.0, 3 * PERIOD, PERIOD)
    with pytest.raises(ValueError, match="no whole period"):
        divdrive.rail_levels(time[:10], clock[:10], 0.0, time[9], PERIOD)


class Corner:
    vdd = 1.14

    def includes(self, *cells):
        return ""


def test_drive_is_a_fifth_below_the_least_settled_swing():
    deck = divdrive.deck(Corner(), 10e-9)
    # 0.8 of 0.86 V split over two sides in antiphase
    assert "sin(0.31 0.3440 3.1000e+09)" in deck
    assert "sin(0.31 -0.3440 3.1000e+09)" in deck
