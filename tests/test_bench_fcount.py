import numpy as np
import pytest

from benches import fcount

VDD = 1.2
# div2's period at the bench's input, in seconds
PERIOD = 2 / fcount.F_IN
STEP = 2e-12


def edge_train(count, start=1e-9):
    return start + PERIOD * np.arange(count)


def sample_times(count, first=5e-9):
    return first + fcount.REFERENCE_PERIOD * np.arange(count)


def counted(samples, rising, latency, offset=3, skip_after=None):
    """States an ideal counter shows at each sample when each edge reaches the flip-flops latency after it;
    with skip_after, the counter jumps one state more at the first edge after that time."""
    indices = []
    for at in samples:
        count = int(np.searchsorted(rising, at - latency))
        if skip_after is not None and count > np.searchsorted(rising, skip_after):
            count += 1
        indices.append((count + offset) % len(fcount.JOHNSON))
    return indices


LATENCY = 0.6 * PERIOD


def check(indices, samples, rising, latency=LATENCY):
    return fcount.wrong_states(indices, samples, rising, rising + latency)


def test_counting_at_every_phase_is_right():
    rising = edge_train(800)
    samples = sample_times(40)
    assert check(counted(samples, rising, LATENCY), samples, rising) == 0


def test_bench_samples_reach_every_state_and_phase():
    rising = edge_train(800)
    samples = sample_times(fcount.SAMPLES)
    indices = counted(samples, rising, latency=0.0)
    assert len(set(indices)) == 8
    phase = ((samples - rising[0]) % PERIOD) / PERIOD
    assert len(set((phase * 8).astype(int))) == 8


def test_skipped_state_is_one_wrong_step():
    rising = edge_train(800)
    samples = sample_times(40)
    indices = counted(samples, rising, LATENCY, skip_after=samples[17])
    assert indices != counted(samples, rising, LATENCY)
    assert check(indices, samples, rising) == 1


def test_missed_edge_is_one_wrong_step():
    rising = edge_train(800)
    samples = sample_times(40)
    indices = counted(samples, rising, LATENCY)
    later = [(index - 1) % 8 if at > samples[20] - 1e-12 else index for index, at in zip(indices, samples)]
    assert check(later, samples, rising) == 1


def test_invalid_state_counts_once():
    rising = edge_train(800)
    samples = sample_times(40)
    indices = counted(samples, rising, LATENCY)
    indices[9] = None
    assert check(indices, samples, rising) == 1


def test_one_sample_a_state_off_is_two_wrong_steps():
    rising = edge_train(800)
    samples = sample_times(40)
    indices = counted(samples, rising, LATENCY)
    indices[12] = (indices[12] + 2) % 8
    assert check(indices, samples, rising) == 2


def test_either_state_passes_only_within_setup_and_hold():
    rising = np.array([0, 1, 2, 3]) * PERIOD
    changes = rising + 0.5 * PERIOD
    # the first sample sees the change of the edge at 1 period well after it: two edges counted
    first = changes[1] + 0.25e-9
    for after, wrong in ((0.15e-9, 0), (0.25e-9, 1)):
        # the state before the edge at 2 periods, this long after its output change
        samples = np.array([first, changes[2] + after])
        assert fcount.wrong_states([2, 2], samples, rising, changes) == wrong
    for before, wrong in ((0.03e-9, 0), (0.1e-9, 1)):
        # the state after the edge at 2 periods, this long before its output change
        samples = np.array([first, changes[2] - before])
        assert fcount.wrong_states([2, 3], samples, rising, changes) == wrong


def test_state_before_a_missing_change_may_stay():
    # no output change follows the edge at 2 periods, so the sample after it may show two edges counted
    rising = np.array([0, 1, 2, 3]) * PERIOD
    changes = np.array([0.5, 1.5]) * PERIOD
    samples = np.array([1.5 * PERIOD + 0.25e-9, 2.9 * PERIOD])
    assert fcount.wrong_states([2, 2], samples, rising, changes) == 0
    assert fcount.wrong_states([2, 3], samples, rising, changes) == 1


def test_counting_down_is_wrong_at_every_step():
    rising = edge_train(800)
    samples = sample_times(40)
    indices = [(-index) % 8 for index in counted(samples, rising, LATENCY, offset=0)]
    assert check(indices, samples, rising) >= 35


def flop_waves(time, reads, patterns, levels=None):
    """Four flip-flop outputs that hold each pattern of q0..q3 around its read time."""
    waves = [np.zeros_like(time) for _ in range(4)]
    for read, pattern in zip(reads, patterns):
        near = np.abs(time - read) < 0.5e-9
        for bit in range(4):
            waves[bit][near] = VDD * pattern[bit]
    if levels:
        for bit, read, level in levels:
            waves[bit][np.abs(time - read) < 0.5e-9] = level
    return waves


def test_states_reads_johnson_patterns_and_rejects_others():
    time = np.arange(0, 10e-9, STEP)
    reads = [2e-9, 4e-9, 6e-9, 8e-9]
    patterns = [(1, 1, 1, 0), (0, 0, 0, 1), (0, 1, 0, 0), (1, 0, 1, 1)]
    found = fcount.states(time, flop_waves(time, reads, patterns), reads, VDD)
    assert found == [3, 7, None, None]


def test_states_between_levels_is_no_state():
    time = np.arange(0, 10e-9, STEP)
    reads = [2e-9, 4e-9]
    waves = flop_waves(time, reads, [(1, 1, 0, 0), (1, 1, 0, 0)], levels=[(2, 4e-9, 0.5 * VDD)])
    assert fcount.states(time, waves, reads, VDD) == [2, None]


def test_states_rejects_garbled_waves():
    time = np.arange(0, 10e-9, STEP)
    reads = [2e-9]
    waves = flop_waves(time, reads, [(1, 1, 0, 0)])
    waves[1][len(time) // 5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        fcount.states(time, waves, reads, VDD)
    with pytest.raises(ValueError, match="four"):
        fcount.states(time, waves[:3], reads, VDD)
    with pytest.raises(ValueError, match="outside"):
        fcount.states(time, flop_waves(time, reads, [(1, 1, 0, 0)]), [12e-9], VDD)


def test_wrong_states_rejects_garbled_input():
    rising = edge_train(100)
    changes = rising + LATENCY
    samples = sample_times(4)
    with pytest.raises(ValueError, match="states for"):
        fcount.wrong_states([0, 1, 2], samples, rising, changes)
    with pytest.raises(ValueError, match="ascend"):
        fcount.wrong_states([0, 1, 2, 3], samples[::-1], rising, changes)
    with pytest.raises(ValueError, match="ascend"):
        fcount.wrong_states([0, 1, 2, 3], samples, rising, changes[::-1])
    with pytest.raises(ValueError, match="NaN"):
        fcount.wrong_states([0, 1, 2, 3], np.array([1e-9, np.nan, 3e-9, 4e-9]) * 5, rising, changes)
    with pytest.raises(ValueError, match="no div2 edge"):
        fcount.wrong_states([0, 1, 2, 3], samples, rising + 1e-6, changes + 1e-6)
    with pytest.raises(ValueError, match="index"):
        fcount.wrong_states([0, 1, 8, 3], samples, rising, changes)


@pytest.mark.parametrize("changes, slowest", [([200, 800], 244), ([300, 700], 300)])
def test_latency_picks_the_slowest(changes, slowest):
    rising = np.array([0, 556, 1112]) * 1e-12
    assert fcount.latency(rising, np.array(changes) * 1e-12) * 1e12 == pytest.approx(slowest, abs=1e-6)


def test_latency_without_changes_fails():
    with pytest.raises(ValueError, match="no output change"):
        fcount.latency(np.array([1e-9, 2e-9]), np.array([0.5e-9]))


class Corner:
    vdd = 1.14

    def includes(self, *cells):
        return ""


def test_deck_samples_the_counter_with_four_kit_flops():
    deck = fcount.deck(Corner())
    assert "xfc vdd_fc 0 en q q0 q1 q2 q3 fcount" in deck
    for bit in range(4):
        assert f"xs{bit} f{bit} f{bit}n refck q{bit} hi vdd 0 sg13g2_dfrbp_1" in deck
    # a clock near 272 MHz, and its period no whole number of div2 periods
    assert 3.5e-9 < fcount.REFERENCE_PERIOD < 4.0e-9
    cycles = fcount.REFERENCE_PERIOD / PERIOD
    assert 0.1 < cycles % 1 < 0.9
