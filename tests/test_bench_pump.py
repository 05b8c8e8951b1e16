import numpy as np
import pytest

from benches.blocks import pump
from benches.blocks.context import BenchError
from measure import ngspice

VDD = 1.2
PERIOD = 8e-9
STEP = 1e-12


class Context:
    """A bench context whose runs write given files and logs instead of simulating."""

    def __init__(self, folder, files=None, log=""):
        self.vdd = VDD
        self.folder = folder
        self.files = files or {}
        self.log = log
        self.decks = {}

    def includes(self, *parents):
        return "* kit and netlists"

    def run(self, name, deck):
        self.decks[name] = deck
        for file_name, (header, columns) in self.files.items():
            table = np.column_stack(columns)
            np.savetxt(self.folder / file_name, table, fmt="%.12e", header=" ".join(header), comments="")
        return self.log + "\nRUN DONE\n"


def pulses(time, starts, widths, level, edge=STEP):
    """Sum of trapezoid pulses with 1 ps edges, each of area level times its width."""
    out = np.zeros_like(time)
    for start, width in zip(starts, widths):
        out += np.interp(time, [start, start + edge, start + width, start + width + edge], [0, level, level, 0])
    return out


def reference(time, delay=2e-9):
    rises = delay + PERIOD * np.arange(int(time[-1] / PERIOD) + 1)
    return rises, pulses(time, rises, [PERIOD / 2] * len(rises), VDD, edge=50e-12)


# cycle charges

def test_cycle_charges_known_pulses():
    time = np.arange(0, 40e-9, STEP)
    rises, ref = reference(time)
    widths = [100e-12, 150e-12, 80e-12, 200e-12, 120e-12]
    current = pulses(time, rises, widths, 180e-6) - pulses(time, rises + 20e-12, [100e-12] * 5, 180e-6)
    charges = pump.cycle_charges({"time": time, "v(ref0)": ref}, current, VDD, 8e-9)
    # cycles around the edges at 10, 18, 26 and 34 ns
    np.testing.assert_allclose(charges, 180e-6 * (np.array(widths[1:4]) - 100e-12), rtol=1e-6, atol=1e-20)


def test_cycle_charges_too_few_edges_raise():
    time = np.arange(0, 40e-9, STEP)
    _, ref = reference(time)
    with pytest.raises(BenchError):
        pump.cycle_charges({"time": time, "v(ref0)": ref}, np.zeros_like(time), VDD, 25e-9)


def test_bits_of_each_code():
    assert [pump.bits(code) for code in pump.CODES] == [("lo", "lo"), ("hi", "lo"), ("lo", "hi"), ("hi", "hi")]


# static offset

def offset_files(offset, current):
    """Net charge a cycle current * (lag - offset) at the lags of -50 and +50 ps."""
    time = np.arange(0, (pump.CYCLES + 0.5) * PERIOD + 2e-9, STEP)
    header, columns = ["time"], [time]
    for index, lag in enumerate(pump.PHASES):
        rises, ref = reference(time, 2e-9 + max(0.0, -lag))
        up = pulses(time, rises, [150e-12 + lag - offset] * len(rises), current)
        down = pulses(time, rises, [150e-12] * len(rises), current)
        header += [f"v(ref{index})", f"i(vout{index})"]
        columns += [ref, up - down]
    return {"pump_offset.dat": (header, columns)}


@pytest.mark.parametrize("offset", [12e-12, -12e-12, 30e-12])
def test_static_offset_known_lag(tmp_path, offset):
    context = Context(tmp_path, offset_files(offset, 180e-6))
    assert pump.static_offset(context, 0.6, 1) == pytest.approx(offset, abs=0.05e-12)


def test_static_offset_weak_pump_raises(tmp_path):
    context = Context(tmp_path, offset_files(12e-12, 0.4 * 180e-6))
    with pytest.raises(BenchError):
        pump.static_offset(context, 0.6, 1)


# on time

def on_files(up_start, up_width, down_start, down_width):
    time = np.arange(0, (pump.CYCLES + 0.5) * PERIOD + 2e-9, STEP)
    rises, _ = reference(time)
    # the up source's gate is low while it is on
    upb = VDD - pulses(time, rises + up_start, [up_width] * len(rises), VDD, edge=20e-12)
    dn = pulses(time, rises + down_start, [down_width] * len(rises), VDD, edge=20e-12)
    return {"pump_on.dat": (["time", "v(upb0)", "v(dn0)"], [time, upb, dn])}


@pytest.mark.parametrize("up_start, up_width, down_start, down_width, on",
                         [(100e-12, 200e-12, 130e-12, 150e-12, 150e-12),
                          (130e-12, 150e-12, 100e-12, 200e-12, 150e-12),
                          (100e-12, 300e-12, 100e-12, 120e-12, 120e-12)])
def test_on_time_is_the_overlap(tmp_path, up_start, up_width, down_start, down_width, on):
    context = Context(tmp_path, on_files(up_start, up_width, down_start, down_width))
    assert pump.on_time(context) == pytest.approx(on, abs=0.1e-12)


def test_on_time_too_short_raises(tmp_path):
    context = Context(tmp_path, on_files(100e-12, 200e-12, 290e-12, 100e-12))
    with pytest.raises(BenchError):
        pump.on_time(context)


# currents

def currents_log(up, down):
    lines = []
    for code in pump.CODES:
        lines += [f"Iup{code} {up[code]:.6e}", f"Idn{code} {down[code]:.6e}"]
    return "\n".join(lines)


def test_currents_signs(tmp_path):
    up = [135e-6, 180e-6, 225e-6, 270e-6]
    # the down source draws current out of vctrl, so its source reads negative
    context = Context(tmp_path, log=currents_log(up, [-136e-6, -181e-6, -226e-6, -271e-6]))
    found_up, found_down = pump.currents(context, 0.6)
    assert found_up == pytest.approx(up, rel=1e-6)
    assert found_down == pytest.approx([136e-6, 181e-6, 226e-6, 271e-6], rel=1e-6)


def test_currents_wrong_sign_raises(tmp_path):
    context = Context(tmp_path, log=currents_log([135e-6] * 4, [136e-6] * 4))
    with pytest.raises(BenchError):
        pump.currents(context, 0.6)


def test_currents_missing_line_raises(tmp_path):
    context = Context(tmp_path, log=currents_log([135e-6] * 4, [-136e-6] * 4).replace("Idn3", "Idn 3"))
    with pytest.raises(ngspice.SimulationError):
        pump.currents(context, 0.6)


# held levels

def test_held_levels(tmp_path):
    context = Context(tmp_path, log="MIDDLE 0.6012\nSHIFTED 0.8391")
    assert pump.held_levels(context) == pytest.approx((0.6012, 0.8391), abs=1e-9)


def test_held_levels_swapped_raise(tmp_path):
    context = Context(tmp_path, log="MIDDLE 0.8391\nSHIFTED 0.6012")
    with pytest.raises(BenchError):
        pump.held_levels(context)


# noise

def noise_files(white, corner):
    frequency = 10 ** np.arange(2, 9 + 1e-9, 0.1)
    density = white * (1 + corner / frequency)
    return {"pump_noise.dat": (["frequency", "spectrum"], [frequency, np.sqrt(density)])}


@pytest.mark.parametrize("corner", [20e3, 80e3])
def test_noise_floor_and_flicker_corner(tmp_path, corner):
    context = Context(tmp_path, noise_files(4e-24, corner))
    white, found = pump.noise(context, 0.6, 1)
    # The floor is the median of the ten points from 0.5 to 5 MHz, between those at 10^6.1 and 10^6.2 Hz, so it
    # carries a little of the flicker noise.
    assert white == pytest.approx(4e-24 * (1 + corner * (10 ** -6.1 + 10 ** -6.2) / 2), rel=1e-6, abs=0)
    # where the density is twice that floor
    assert found == pytest.approx(corner / (2 * white / 4e-24 - 1), rel=0.02)


def test_noise_without_flicker_raises(tmp_path):
    context = Context(tmp_path, noise_files(4e-24, 0.0))
    with pytest.raises(BenchError):
        pump.noise(context, 0.6, 1)


# filter fit

def filter_files(r1, c1, c2, r3, c3, leak=0.0):
    """Port admittances of R1 with C1, C2 and R3 to a held vctrl, and of R3 and C3 from vctrl."""
    frequency = 10 ** np.arange(3, 9 + 1e-9, 0.05)
    s = 2j * np.pi * frequency
    y_in = s * c2 + s * c1 / (1 + s * r1 * c1) + 1 / r3 + leak
    y_r3 = np.full_like(s, 1 / r3)
    y_out = 1 / r3 + s * c3
    header, columns = ["frequency"], [frequency]
    for name, value in (("y_in", y_in), ("y_r3", y_r3), ("y_out", y_out)):
        header += [f"real({name})", f"imag({name})"]
        columns += [value.real, value.imag]
    return {"lf_ac.dat": (header, columns)}


@pytest.mark.parametrize("values", [(7.0e3, 140e-12, 3.0e-12, 3.2e3, 1.57e-12),
                                    (5.1e3, 200e-12, 6.0e-12, 4.4e3, 0.8e-12),
                                    (10e3, 90e-12, 2.0e-12, 2.0e3, 2.5e-12)])
def test_filter_fit_returns_the_parts(tmp_path, values):
    context = Context(tmp_path, filter_files(*values))
    found = pump.filter_values(context)
    assert (found.r1_ohm, found.c1_f, found.c2_f, found.r3_ohm, found.c3_f) == pytest.approx(values, rel=0.01, abs=0)


def test_filter_fit_of_another_network_raises(tmp_path):
    context = Context(tmp_path, filter_files(7.0e3, 140e-12, 3.0e-12, 3.2e3, 1.57e-12, leak=1e-5))
    with pytest.raises(BenchError):
        pump.filter_values(context)
