"""cocotb bench of mash111 against the bit-exact model."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.mash import MODULUS, p_sequence

PERIOD_NS = 8
LONG_RUN = 20_000
IDLE_CHECK = 2_000
MEAN_TOLERANCE = 1e-3
RATIO_MIN, RATIO_MAX = 20, 27


def code(fraction):
    return min(round(fraction * MODULUS), MODULUS - 1)


TOP = MODULUS - 1
BOTTOM = code(0.88)
CONSTANT_FRACTIONS = [BOTTOM, code(0.9), code(0.95), code(0.99), TOP]


def read_p(dut):
    value = dut.p.value
    assert value.is_resolvable, f"p is {value} at {get_sim_time('ns')} ns"
    return value.to_unsigned()


def start_clock(dut):
    clock = Clock(dut.clk_div, PERIOD_NS, unit="ns")
    clock.start(start_high=False)
    return clock


async def run_cycles(dut, cycles):
    """Drive each (spread_en, frac) while clk_div is low and read p after the next rising edge."""
    observed = []
    for spread_en, frac in cycles:
        dut.spread_en.value = spread_en
        dut.frac.value = frac
        await FallingEdge(dut.clk_div)
        observed.append(read_p(dut))
    return observed


async def reset(dut, cycles=4):
    """Assert rst_n with clk_div running and spread on, then release it away from the rising edge."""
    dut.spread_en.value = 1
    dut.frac.value = BOTTOM
    await FallingEdge(dut.clk_div)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert read_p(dut) == 8, "reset did not set p to 8 at once"
    for _ in range(cycles):
        await FallingEdge(dut.clk_div)
        assert read_p(dut) == 8, "p left 8 during reset"
    dut.rst_n.value = 1


def assert_matches_model(observed, expected, label):
    for cycle, (seen, wanted) in enumerate(zip(observed, expected)):
        assert seen == wanted, f"{label}: p is {seen} at cycle {cycle}, model gives {wanted}"
    assert len(observed) == len(expected), f"{label}: {len(observed)} cycles seen, {len(expected)} modelled"


def triangle(cycles_per_half):
    step = (TOP - BOTTOM) / cycles_per_half
    down = [TOP - round(step * k) for k in range(cycles_per_half)]
    up = [BOTTOM + round(step * k) for k in range(cycles_per_half)]
    return down + up


@cocotb.test()
async def reset_with_clock_stopped(dut):
    # Must run first, while every register still holds its power-up X.
    assert get_sim_time() == 0, "this case needs the power-up state at time 0"
    assert not dut.p.value.is_resolvable, "p is already known before reset"
    dut.clk_div.value = 0
    dut.rst_n.value = 0
    dut.spread_en.value = 1
    dut.frac.value = BOTTOM
    for _ in range(20):
        await Timer(1, unit="ns")
        assert read_p(dut) == 8, "reset without clk_div did not give p = 8"
    dut.rst_n.value = 1
    for _ in range(20):
        await Timer(1, unit="ns")
        assert read_p(dut) == 8, "p moved after reset release with clk_div stopped"

    start_clock(dut)
    cycles = [(0, BOTTOM)] * 100 + [(1, BOTTOM)] * 1_000
    observed = await run_cycles(dut, cycles)
    assert_matches_model(observed, p_sequence(cycles), "after reset with clk_div stopped")


@cocotb.test()
async def reset_with_clock_running(dut):
    dut.rst_n.value = 1
    dut.spread_en.value = 0
    dut.frac.value = 0
    start_clock(dut)
    await reset(dut)
    cycles = [(1, code(0.93))] * 500
    observed = await run_cycles(dut, cycles)
    assert_matches_model(observed, p_sequence(cycles), "before reset")
    assert any(int(getattr(dut, name).value) for name in ("acc1", "acc2", "acc3")), "state is zero before reset"

    await RisingEdge(dut.clk_div)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert read_p(dut) == 8, "reset between clk_div edges did not set p to 8"
    for _ in range(10):
        await FallingEdge(dut.clk_div)
        assert read_p(dut) == 8, "p left 8 during reset with spread on"
    dut.rst_n.value = 1

    cycles = [(0, TOP)] * 50 + [(1, TOP)] * 500
    observed = await run_cycles(dut, cycles)
    assert_matches_model(observed, p_sequence(cycles), "after reset with clk_div running")


@cocotb.test()
async def constant_fraction(dut):
    dut.rst_n.value = 1
    start_clock(dut)
    reached = set()
    for frac in CONSTANT_FRACTIONS:
        await reset(dut)
        cycles = [(1, frac)] * LONG_RUN
        observed = await run_cycles(dut, cycles)
        label = f"frac {frac / MODULUS:.8f}"
        assert_matches_model(observed, p_sequence(cycles), label)

        ratios = [16 + p for p in observed]
        assert RATIO_MIN <= min(ratios) and max(ratios) <= RATIO_MAX, f"{label}: ratio leaves 20..27"
        reached.update(ratios)
        mean_error = sum(ratios) / len(ratios) - (23 + frac / MODULUS)
        dut._log.info("%s: ratio %d to %d, mean error %.2e", label, min(ratios), max(ratios), mean_error)
        assert abs(mean_error) <= MEAN_TOLERANCE, f"{label}: mean ratio off by {mean_error:.2e}"
    assert RATIO_MIN in reached and RATIO_MAX in reached, f"ratios reached {sorted(reached)}"


@cocotb.test()
async def spread_off_idles(dut):
    dut.rst_n.value = 1
    start_clock(dut)
    await reset(dut)
    frac = code(0.93)
    cycles = [(1, frac)] * LONG_RUN
    observed = await run_cycles(dut, cycles)
    assert_matches_model(observed, p_sequence(cycles), "spread on")
    assert any(int(getattr(dut, name).value) for name in ("acc1", "acc2", "acc3")), "state is zero at switch-off"

    observed = await run_cycles(dut, [(0, frac)] * IDLE_CHECK)
    moved = [cycle for cycle, p in enumerate(observed) if p != 8]
    assert not moved, f"p left 8 at {len(moved)} cycles after spread off, first at cycle {moved[0]}"

    # spread back on starts from zero state, as after reset
    cycles = [(1, frac)] * 1_000
    observed = await run_cycles(dut, cycles)
    assert_matches_model(observed, p_sequence(cycles), "spread on again")


@cocotb.test()
async def triangle_fraction(dut):
    dut.rst_n.value = 1
    start_clock(dut)
    await reset(dut)
    profile = triangle(2_000) * 2 + [TOP]
    cycles = [(0, TOP)] * 20 + [(1, frac) for frac in profile] + [(0, TOP)] * 200
    observed = await run_cycles(dut, cycles)
    assert_matches_model(observed, p_sequence(cycles), "triangle")
    assert all(p == 8 for p in observed[-200:]), "p left 8 after the triangle"
