import json

import numpy as np
import pytest

from benches import p_window

VDD = 1.2
CYCLE = 1 / p_window.F_IN
STEP = 1e-12
START = 1e-9
CLOCK_TO_Q = 0.15e-9
# each bit crosses this much after the one below it
SKEW = 5e-12
FIRST, SECOND = 11, 4


def levels(time, moves, start_high):
    """A logic wave that starts high or low and moves at the given times with 20 ps ramps, straight between."""
    moves = np.asarray(moves, dtype=float)
    at = np.repeat(moves, 2) + np.tile([-10e-12, 10e-12], len(moves))
    state = (np.arange(len(moves) + 1) + int(start_high)) % 2
    values = np.concatenate(([state[0]], np.repeat(state[1:], 2)))
    values[1::2] = state[:-1]
    points = np.concatenate(([time[0] - 1], at))
    return VDD * np.interp(time, points, values)


def pulses(time, rising, width):
    return levels(time, np.sort(np.concatenate((rising, rising + width))), False)


def run(lengths, delay, late=None):
    """A divider run whose fout periods have the given input cycles from the first edge after START, with the toggle
    moving CLOCK_TO_Q after each edge and p following it by delay (or by late[k] for change k where given)."""
    offset = 30e-12
    rising = START + 0.4e-9 + offset + CYCLE * np.concatenate(([0], np.cumsum(lengths)))
    stop = rising[-1] + 10e-9
    time = np.arange(0, stop, STEP)
    # fin high for half a cycle, and fout 30 ps after the input edge that ends each period
    inputs = np.arange(START - 2 * CYCLE + 0.4e-9, stop, CYCLE)
    fin = pulses(time, inputs, CYCLE / 2)
    fdiv = pulses(time, np.concatenate(([START - 0.6e-9], rising)), 0.3e-9)
    toggles = rising + CLOCK_TO_Q
    moves = np.array([toggle + (late or {}).get(k, delay) for k, toggle in enumerate(toggles)])
    wave = {"time": time, "fin": fin, "fdiv": fdiv, "toggle": levels(time, toggles, False)}
    for bit in range(4):
        wave[f"p{bit}"] = levels(time, moves + bit * SKEW, (FIRST >> bit) & 1)
    return wave, rising, moves


def governed(lag, count):
    """Periods in input cycles when the change launched at each edge governs the period lag edges later."""
    values = [FIRST] * lag + [SECOND if k % 2 == 0 else FIRST for k in range(count - lag)]
    return [16 + value for value in values]


def test_settle_known_lead_lag_and_delay():
    delay = 2.0e-9
    lengths = governed(1, p_window.CHECKED + 3)
    wave, rising, _ = run(lengths, delay)
    result = p_window.window(wave, VDD, FIRST, SECOND, 1, START)
    assert result["errors"] == 0
    assert result["periods"] == p_window.CHECKED
    # the change launched at the start of a 20-cycle period, its last bit against the next edge
    assert result["lead"] == pytest.approx(20 * CYCLE - CLOCK_TO_Q - delay - 3 * SKEW, abs=1e-12)
    # the next change's first bit against the edge that launched it
    assert result["lag"] == pytest.approx(CLOCK_TO_Q + delay, abs=1e-12)
    assert result["delay"] == pytest.approx(CLOCK_TO_Q + delay + 3 * SKEW, abs=1e-12)


def test_hold_known_lag_just_before_the_edge():
    # changes launched at the start of a 27-cycle period land 100 ps before its end
    delay = 27 * CYCLE - CLOCK_TO_Q - 0.1e-9
    lengths = governed(2, p_window.CHECKED + 4)
    wave, _, _ = run(lengths, delay)
    result = p_window.window(wave, VDD, FIRST, SECOND, 2, START)
    assert result["errors"] == 0
    assert result["lag"] == pytest.approx(-0.1e-9, abs=1e-12)
    assert result["lead"] == pytest.approx(47 * CYCLE - CLOCK_TO_Q - delay - 3 * SKEW, abs=1e-12)


def test_hold_lag_is_the_later_of_the_two_ways():
    # the change from reset's 11 to 4 lands 50 ps before its edge, the changes to 11 land 100 ps before theirs
    delay = 27 * CYCLE - CLOCK_TO_Q - 0.1e-9
    wave, _, _ = run(governed(2, p_window.CHECKED + 4), delay, {0: delay + 0.05e-9})
    result = p_window.window(wave, VDD, FIRST, SECOND, 2, START)
    assert result["errors"] == 0
    assert result["lag"] == pytest.approx(-0.05e-9, abs=1e-12)


def test_wrong_period_gives_its_own_figures():
    delay = 2.0e-9
    lengths = governed(1, p_window.CHECKED + 3)
    # the fourth period checked, governed by the change launched at the start of the third (20 cycles), is short
    lengths[3] -= 8
    late = {2: 3.5e-9}
    wave, rising, moves = run(lengths, delay, late)
    result = p_window.window(wave, VDD, FIRST, SECOND, 1, START)
    assert result["errors"] == 1
    assert result["lead"] == pytest.approx(rising[3] - moves[2] - 3 * SKEW, abs=1e-12)
    assert result["delay"] == pytest.approx(moves[2] + 3 * SKEW - rising[2], abs=1e-12)


def test_lengths_swapped_against_p_are_all_wrong():
    lengths = [16 + (SECOND if length == 16 + FIRST else FIRST) for length in governed(1, p_window.CHECKED + 3)]
    wave, _, _ = run(lengths, 2e-9)
    assert p_window.window(wave, VDD, FIRST, SECOND, 1, START)["errors"] == p_window.CHECKED


def test_lag_two_read_as_lag_one_is_wrong():
    delay = 27 * CYCLE - CLOCK_TO_Q - 0.1e-9
    wave, _, _ = run(governed(2, p_window.CHECKED + 4), delay)
    assert p_window.window(wave, VDD, FIRST, SECOND, 1, START)["errors"] > 0


def test_a_bit_moving_alone_fails():
    wave, rising, _ = run(governed(1, p_window.CHECKED + 3), 2e-9)
    time = wave["time"]
    glitch = (time > rising[2] + 3e-9) & (time < rising[2] + 3.2e-9)
    wave["p1"] = np.where(glitch, VDD - wave["p1"], wave["p1"])
    with pytest.raises(p_window.WindowError, match="without the others"):
        p_window.window(wave, VDD, FIRST, SECOND, 1, START)


def test_p_between_levels_fails():
    wave, _, _ = run(governed(1, p_window.CHECKED + 3), 2e-9)
    wave["p2"] = np.full_like(wave["time"], VDD / 2 + 0.01)
    with pytest.raises(p_window.WindowError):
        p_window.window(wave, VDD, FIRST, SECOND, 1, START)


def test_a_lost_toggle_fails():
    wave, rising, _ = run(governed(1, p_window.CHECKED + 3), 2e-9)
    time = wave["time"]
    wave["toggle"] = np.where(time > rising[3], VDD - wave["toggle"], wave["toggle"])
    with pytest.raises(p_window.WindowError):
        p_window.window(wave, VDD, FIRST, SECOND, 1, START)


def test_a_short_run_fails():
    wave, _, _ = run(governed(1, p_window.CHECKED - 1), 2e-9)
    with pytest.raises(p_window.WindowError):
        p_window.window(wave, VDD, FIRST, SECOND, 1, START)


def test_nan_sample_fails():
    wave, _, _ = run(governed(1, p_window.CHECKED + 3), 2e-9)
    wave["fdiv"][500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        p_window.window(wave, VDD, FIRST, SECOND, 1, START)


def test_bisection_closes_on_a_known_threshold():
    aims = []

    def trial(aim):
        aims.append(aim)
        return {"errors": int(aim > 2.3)}

    passed, failed = p_window.bisect(trial, 1.0, 4.0, steps=6)
    assert len(aims) == 6
    assert 2.3 - 3 / 64 < max(aim for aim in aims if aim <= 2.3) <= 2.3
    assert 2.3 < min(aim for aim in aims if aim > 2.3) < 2.3 + 3 / 64
    assert passed["errors"] == 0 and failed["errors"] == 1


def test_bisection_outside_its_bracket_fails():
    with pytest.raises(p_window.WindowError, match="outside the bracket"):
        p_window.bisect(lambda aim: {"errors": 0}, 1.0, 4.0, steps=4)
    with pytest.raises(p_window.WindowError, match="outside the bracket"):
        p_window.bisect(lambda aim: {"errors": 1}, 1.0, 4.0, steps=4)


def chain_run(delays, pair_delay):
    """A clean clock each 16 ns and each chain's t moving its delay after every edge, rising and falling alike."""
    time = np.arange(0, 50e-9, 2e-12)
    edges = 1e-9 + 16e-9 * np.arange(3)
    wave = {"time": time, "clock": pulses(time, edges, 8e-9)}
    for index, delay in enumerate(delays):
        wave[f"tc{index}"] = levels(time, edges + delay, False)
    wave["td"] = levels(time, edges + delays[0] + p_window.DELAY_PAIRS * pair_delay, False)
    return wave


def test_chain_known_delays():
    delays = 0.4e-9 + np.arange(len(p_window.LOADS)) * 0.8e-9
    found, pair = p_window.calibrate(chain_run(delays, 0.75e-9), VDD)
    np.testing.assert_allclose(found, delays, rtol=0, atol=1e-12)
    assert pair == pytest.approx(0.75e-9, abs=1e-12)
    chain = p_window.Chain(found, pair)
    # two pairs take 1.5 ns, and 2.4 ns leaves 0.9 ns, five eighths of the first load step
    pairs = chain.pairs(2.0e-9, 3.0e-9)
    assert pairs == 2
    assert chain.load(pairs, 2.4e-9) == pytest.approx(p_window.LOADS[1] * 0.625, rel=1e-9, abs=0)


def test_chain_out_of_reach_fails():
    chain = p_window.Chain(0.4e-9 + np.arange(len(p_window.LOADS)) * 0.1e-9, 0.75e-9)
    with pytest.raises(p_window.WindowError, match="reaches"):
        chain.pairs(2.0e-9, 3.0e-9)


def test_chain_not_rising_with_load_fails():
    delays = 0.4e-9 + np.arange(len(p_window.LOADS)) * 0.8e-9
    delays[3] = delays[2]
    with pytest.raises(p_window.WindowError, match="load"):
        p_window.calibrate(chain_run(delays, 0.75e-9), VDD)


def test_deck_starts_p_at_the_first_value():
    paths = {"header": "h.spice", "stdcells": "cells.spice", "netlist": "n.spice"}
    text = p_window.deck(paths, VDD, 11, 4, 3, 20e-15, 9e-9, 80e-9, "step1.dat")
    # 11 is 1011: bits 0, 1 and 3 high, through one inverter from t
    for bit, node in ((0, "t"), (1, "t"), (2, "tn"), (3, "t")):
        assert f"xp{bit} p{bit} {node} vdd 0 sg13g2_inv_1" in text
    assert "v(p2)=0.000" in text and "v(p3)=1.200" in text
    assert text.count("sg13g2_dlygate4sd3_1") == 6
    assert "RUN DONE" in text


def result(corner, **changes):
    values = {"corner": corner, "input_ghz": 3.175, "source": "commit 0000000", "settle_ns": 1.9,
              "hold_ns": -0.12, "settle_resolution_ps": 18.0, "hold_resolution_ps": 15.0}
    values.update(changes)
    return values


def folders(tmp_path, results):
    paths = []
    for index, values in enumerate(results):
        folder = tmp_path / f"run{index}"
        folder.mkdir()
        (folder / p_window.RESULT).write_text(json.dumps(values))
        paths.append(folder)
    return paths


def test_collect_writes_every_corner(tmp_path):
    target = tmp_path / "p_window.tcl"
    text = p_window.collect(folders(tmp_path, [result("ss", settle_ns=1.8), result("tt"), result("ff")]), target)
    assert target.read_text() == text
    assert text.startswith("# Generated by benches/p_window.py --collect from the runs in ")
    assert "set p_window(ss,settle_ns) 1.800" in text
    assert "set p_window(tt,hold_ns) -0.120" in text
    assert "set p_window(ff,settle_resolution_ps) 18" in text
    assert "set p_window(period_ns) 6.2992" in text


@pytest.mark.parametrize("results, message", [
    ([result("tt"), result("ff")], "no run of corner ss"),
    ([result("tt"), result("ss"), result("ss")], "two runs"),
    ([result("tt"), result("ss"), result("ff", hold_ns=float("nan"))], "hold_ns"),
    ([result("tt"), result("ss"), result("ff", settle_ns="1.9")], "settle_ns"),
    ([result("tt"), result("ss"), result("ff", input_ghz=3.1)], "GHz"),
    ([result("tt"), result("ss"), result("fs")], "corner"),
])
def test_collect_fails_on_a_missing_or_garbled_corner(tmp_path, results, message):
    target = tmp_path / "p_window.tcl"
    with pytest.raises(p_window.WindowError, match=message):
        p_window.collect(folders(tmp_path, results), target)
    assert not target.exists()


def test_collect_fails_on_an_unreadable_result(tmp_path):
    paths = folders(tmp_path, [result("tt"), result("ss"), result("ff")])
    (paths[1] / p_window.RESULT).write_text("{settle")
    with pytest.raises(p_window.WindowError):
        p_window.collect(paths, tmp_path / "p_window.tcl")
    (paths[1] / p_window.RESULT).unlink()
    with pytest.raises(p_window.WindowError, match="no p_window.json"):
        p_window.collect(paths, tmp_path / "p_window.tcl")
    assert not (tmp_path / "p_window.tcl").exists()
