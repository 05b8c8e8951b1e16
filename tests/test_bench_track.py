from pathlib import Path

import numpy as np
import pytest

from benches import track
from benches.blocks.context import BenchError

CASES = Path(__file__).parent / "cases" / "track"


def integrator(vctrl, zero, gm, full):
    """Output current of a transconductor with its zero at zero, clipped at the full current."""
    return np.clip(gm * (vctrl - zero), -full, full)


def test_balance_finds_zero_and_slope():
    vctrl = np.arange(-0.2, 0.2 + 1e-9, 1e-3)
    zero, slope = track.balance(vctrl, integrator(vctrl, 3.7e-3, -180e-9, 11e-9))
    assert zero * 1e3 == pytest.approx(3.7, abs=0.01)
    assert slope * 1e9 == pytest.approx(-180, abs=0.5)


def test_balance_keeps_the_sign():
    vctrl = np.arange(-0.2, 0.2 + 1e-9, 1e-3)
    zero, slope = track.balance(vctrl, integrator(vctrl, -5.2e-3, 180e-9, 11e-9))
    assert zero * 1e3 == pytest.approx(-5.2, abs=0.01)
    assert slope * 1e9 == pytest.approx(180, abs=0.5)


def test_balance_refuses_no_crossing():
    vctrl = np.arange(-0.2, 0.2 + 1e-9, 1e-3)
    with pytest.raises(BenchError):
        track.balance(vctrl, integrator(vctrl, 0.5, -180e-9, 11e-9))


def test_balance_refuses_garbled_input():
    vctrl = np.arange(-0.2, 0.2 + 1e-9, 1e-3)
    current = integrator(vctrl, 0.0, -180e-9, 11e-9)
    current[10] = np.nan
    with pytest.raises(BenchError):
        track.balance(vctrl, current)
    with pytest.raises(BenchError):
        track.balance(vctrl[:3], current[:3])


def test_tail_is_the_mean_of_both_ends():
    current = np.array([12e-9, 5e-9, 0.0, -5e-9, -10e-9])
    assert track.tail(current) * 1e9 == pytest.approx(11.0, abs=1e-6)
    assert track.tail(current[::-1]) * 1e9 == pytest.approx(11.0, abs=1e-6)
    with pytest.raises(BenchError):
        track.tail(np.array([12e-9, 5e-9, 1e-9]))


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 1.5e-6, 15001)
    tau = 50e-9
    v = 0.6 - 0.48 * np.exp(-t / tau)
    # 0.48 V falls to 2 mV after tau ln(240)
    expected = tau * np.log(0.48 / 2e-3)
    assert track.settle_time(t, v, 0.0, 1.5e-6, 2e-3) * 1e9 == pytest.approx(expected * 1e9, abs=0.2)


def test_settle_time_counts_from_the_edge():
    t = np.linspace(0, 3e-6, 30001)
    v = np.where(t < 1e-6, 0.6, 0.6 + 0.3 * (1 - np.exp(-(t - 1e-6) / 40e-9)))
    expected = 40e-9 * np.log(0.3 / 2e-3)
    assert track.settle_time(t, v, 1e-6, 2.5e-6, 2e-3) * 1e9 == pytest.approx(expected * 1e9, abs=0.2)


def test_settle_time_unsettled_is_the_whole_window():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.1 * t / 1e-6
    assert track.settle_time(t, v, 0.0, 1e-6, 2e-3) * 1e9 == pytest.approx(980, abs=2)


def test_settle_time_refuses_an_empty_window():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(BenchError):
        track.settle_time(t, t, 2e-6, 3e-6, 2e-3)


def test_offset_spread():
    mean, sigma = track.offset_spread(np.array([1, 2, 3, 4, 5, 6, 7, 8, 9, 10]) * 1e-3)
    assert mean * 1e3 == pytest.approx(5.5, abs=1e-9)
    assert sigma * 1e3 == pytest.approx(3.0277, abs=1e-3)
    with pytest.raises(BenchError):
        track.offset_spread(np.full(30, 2e-3))
    with pytest.raises(BenchError):
        track.offset_spread(np.ones(5) * 1e-3)


def test_mismatch_header():
    text = (CASES / "header.spice").read_text()
    changed = track.mismatch_header(text)
    assert ".lib /pdk/models/cornerMOSlv.lib mos_ss_mismatch" in changed
    assert "cornerRES.lib res_wcs\n" in changed
    with pytest.raises(BenchError):
        track.mismatch_header(text.replace("cornerMOSlv", "cornerMOS"))


def test_vmid_from_lf():
    text = (CASES / "netlist.spice").read_text()
    assert not track.netlist_drives_vmid(text)
    driven = text.replace("* vmid not yet drawn", "XRV vdd vmid vss rppd w=1u l=100u b=0")
    assert track.netlist_drives_vmid(driven)
    with pytest.raises(BenchError):
        track.netlist_drives_vmid(text.replace(".subckt lf", ".subckt filter"))


def test_taps():
    assert track.tap(8, 1.2) * 1e3 == pytest.approx(600, abs=1e-9)
    assert track.tap(0, 1.2) * 1e3 == pytest.approx(1200 * 5 / 42, abs=1e-9)
    assert track.tap(15, 1.2) * 1e3 == pytest.approx(1200 * 35 / 42, abs=1e-9)


def test_at_taps_picks_each_code():
    vdd = 1.14
    vtrack = np.array([track.tap(code, vdd) for code in range(16)])
    # a current in pA that names its code, negative above the centre tap
    current = np.array([(8 - code) * 10e-12 + 1e-12 for code in range(16)])
    values = track.at_taps(vtrack, current, vdd)
    assert sorted(values) == sorted(track.LEVEL_CODES)
    assert values[0] * 1e12 == pytest.approx(81, abs=1e-6)
    assert values[4] * 1e12 == pytest.approx(41, abs=1e-6)
    assert values[15] * 1e12 == pytest.approx(-69, abs=1e-6)
    reversed_values = track.at_taps(vtrack[::-1], current[::-1], vdd)
    assert reversed_values == values


def test_at_taps_refuses_a_short_or_garbled_sweep():
    vdd = 1.14
    vtrack = np.array([track.tap(code, vdd) for code in range(16)])
    current = np.full(16, 5e-12)
    with pytest.raises(BenchError):
        track.at_taps(vtrack[:12], current[:12], vdd)
    with pytest.raises(BenchError):
        track.at_taps(vtrack + 5e-3, current, vdd)
    garbled = current.copy()
    garbled[3] = np.nan
    with pytest.raises(BenchError):
        track.at_taps(vtrack, garbled, vdd)
    with pytest.raises(BenchError):
        track.at_taps(vtrack, current[:15], vdd)
    with pytest.raises(BenchError):
        track.at_taps(np.array([]), np.array([]), vdd)
