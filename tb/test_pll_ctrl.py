"""cocotb bench of pll_ctrl with its loops closed around the model."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import calibration, divider, startup
from plant import Plant, band_step_hz, load_corner, shifted

PERIOD_NS = 8
CTRL = 0
SPREAD, OVERRIDE, START, AUTO_RELOCK = 1 << 0, 1 << 1, 1 << 8, 1 << 9
LOCK_WAIT = 2048  # the sequencer's wait for lock after calibration
HELD_LOCK = 400  # cycles that lock must hold after it is declared


def override_bits(band):
    return OVERRIDE | band << 4


async def start(dut, corner, control=None):
    """Reset with the clocks running, then CTRL written during the amplitude wait."""
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "late", "early"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    clock = Clock(dut.clk_ref, PERIOD_NS, unit="ns")
    clock.start(start_high=False)
    plant = Plant(dut, corner, clock)
    cocotb.start_soon(plant.reference_side())
    cocotb.start_soon(plant.divider_side())
    await Timer(5 * PERIOD_NS + 3, unit="ns")
    dut.rst_n.value = 1
    if control is not None:
        await write(dut, CTRL, control)
    return plant


async def write(dut, address, value):
    await FallingEdge(dut.clk_ref)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = address, value
    await FallingEdge(dut.clk_ref)
    dut.penable.value = 1
    await FallingEdge(dut.clk_ref)
    assert not dut.pslverr.value, f"write of {value:#x} to {address} answered with pslverr"
    dut.psel.value = dut.penable.value = dut.pwrite.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk_ref)
    dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, address
    await FallingEdge(dut.clk_ref)
    dut.penable.value = 1
    await FallingEdge(dut.clk_ref)
    value = int(dut.prdata.value)
    dut.psel.value = dut.penable.value = 0
    return value


async def run_until(dut, plant, condition, cycles, what):
    """Reference cycles until condition holds, failing after cycles."""
    for _ in range(cycles):
        await RisingEdge(dut.clk_ref)
        await Timer(2, unit="ns")
        if condition():
            return
    raise AssertionError(f"{what} not seen within {cycles} reference cycles")


async def run_cycles(dut, cycles, invariant=None, what=""):
    for cycle in range(cycles):
        await RisingEdge(dut.clk_ref)
        await Timer(2, unit="ns")
        if invariant is not None:
            assert invariant(), f"{what} broken {cycle} cycles on"


def model_lock_cycles(corner, expected):
    return round(startup.lock_time_s(corner, expected) * corner.f_ref)


def check_calibration(dut, plant, expected, label):
    band, code = int(dut.band.value), int(dut.icp.value)
    assert (band, code) == (expected.band, expected.code), \
        f"{label}: RTL band {band}, pump code {code}, model band {expected.band}, pump code {expected.code}"
    count_mid = int(dut.search.count_mid.value)
    assert count_mid == expected.count_mid, f"{label}: RTL count {count_mid} at vdd/2, model {expected.count_mid}"
    count_shift = int(dut.search.last_count.value)
    assert count_shift == expected.count_shift, \
        f"{label}: RTL count {count_shift} at 0.7 vdd, model {expected.count_shift}"
    trials = [trial for trial, _, _ in expected.trials]
    assert plant.visited[:len(trials)] == trials, f"{label}: bands tried {plant.visited}, model {trials}"


async def cold_start_at(dut, name):
    corner = load_corner(name)
    expected = calibration.calibrate(corner)
    plant = await start(dut, corner)
    model_cycles = model_lock_cycles(corner, expected)
    await run_until(dut, plant, lambda: dut.locked.value, model_cycles + 200, "lock")
    check_calibration(dut, plant, expected, name)
    lock = plant.edge_of("locked", 1) - plant.edge_of("en", 1)
    dut._log.info("%s: band %d, pump code %d, lock after %d reference cycles (%.3f us), model %d",
                  name, expected.band, expected.code, lock, lock / corner.f_ref * 1e6, model_cycles)
    assert abs(lock - model_cycles) <= 1, f"{name}: RTL locks after {lock} cycles, model after {model_cycles}"
    await run_cycles(dut, HELD_LOCK, lambda: dut.locked.value and not dut.cal_fail.value, "lock")
    assert dut.cal_done.value


async def locked_at_tt(dut, control=None):
    """A cold start at tt that has reached lock."""
    corner = load_corner("tt")
    expected = calibration.calibrate(corner)
    plant = await start(dut, corner, control)
    await run_until(dut, plant, lambda: dut.locked.value, model_lock_cycles(corner, expected) + 200, "lock")
    return corner, expected, plant


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start_at(dut, "tt")


@cocotb.test()
async def cold_start_ss(dut):
    await cold_start_at(dut, "ss")


@cocotb.test()
async def cold_start_ff(dut):
    await cold_start_at(dut, "ff")


async def calibrate_again(dut, plant, corner, control=START):
    """A new calibration from the register block, on the plant's new bands."""
    plant.set_corner(corner)
    plant.visited = []
    after = plant.edges
    await write(dut, CTRL, control)
    await run_until(dut, plant, lambda: plant.edge_of("cal_done", 1, after) or plant.edge_of("cal_fail", 1, after),
                    8000, "the end of calibration")
    return after


def nearest(corner, band):
    """The slowest band whose count reaches the threshold, as a set bit lowers the frequency."""
    counts = [calibration.count(f, corner.ratio, corner.f_ref) for f in corner.oscillator.band_hz]
    return counts[band] >= calibration.THRESHOLD and (band == 15 or counts[band + 1] < calibration.THRESHOLD)


@cocotb.test()
async def bands_shifted_across_a_step(dut):
    # second review, case 2: the nearest band every time, including on both sides of the threshold
    corner = load_corner("tt")
    step = band_step_hz(corner)
    count_hz = corner.ratio * corner.f_ref / calibration.COUNT_CYCLES
    chosen = calibration.calibrate(corner)
    edge = calibration.THRESHOLD * count_hz - corner.oscillator.band_hz[chosen.band]
    offsets = [step * k / 6 for k in range(-3, 4)] + [edge - 0.05 * count_hz, edge + 0.05 * count_hz]
    plant = await start(dut, corner)
    await run_until(dut, plant, lambda: dut.cal_done.value, 6000, "the first calibration")
    for offset in offsets:
        moved = shifted(corner, offset)
        expected = calibration.calibrate(moved)
        await calibrate_again(dut, plant, moved)
        label = f"bands {offset / 1e6:+.1f} MHz"
        check_calibration(dut, plant, expected, label)
        assert nearest(moved, int(dut.band.value)), f"{label}: band {int(dut.band.value)} is not the nearest"
        dut._log.info("%s: band %d, count %d, pump code %d, as the model", label, expected.band, expected.count_mid,
                      expected.code)


@cocotb.test()
async def spread_in_lock(dut):
    # second review, case 4: late and early from the modulator's phase, and lock must hold
    _, _, plant = await locked_at_tt(dut)
    plant.record_p = True
    await write(dut, CTRL, SPREAD)
    periods = 2
    worst = [0.0]

    def holding():
        if plant.loop is not None:
            worst[0] = max(worst[0], abs(plant.loop.error()))
        return dut.locked.value and not dut.cal_fail.value

    await run_cycles(dut, periods * divider.SPREAD_CYCLES + 200, holding, "lock with spread on")
    sequence = plant.p_history
    lead = next(k for k, p in enumerate(sequence) if p != 8) - next(
        k for k, p in enumerate(divider_p(40)) if p != 8)
    assert 0 <= lead <= 40, f"spread started {lead} divider cycles after the write"
    wanted = divider_p(len(sequence) - lead)
    mismatched = [k for k, (seen, want) in enumerate(zip(sequence[lead:], wanted)) if seen != want]
    assert not mismatched, f"p differs from the model's modulator at {len(mismatched)} cycles, first {mismatched[:3]}"

    await write(dut, CTRL, 0)
    await run_until(dut, plant, lambda: not dut.spread_busy_sync.value, divider.SPREAD_CYCLES + 100,
                    "the triangle's return to its top")
    plant.p_history = []
    await run_cycles(dut, HELD_LOCK, holding, "lock after spread off")
    assert set(plant.p_history) == {8}, f"p took {sorted(set(plant.p_history))} after spread off"
    dut._log.info("spread on for %d triangles in lock: p as the model's modulator over %d cycles, largest phase "
                  "error %.0f ps, lock held, p = 8 after spread off", periods, len(wanted), worst[0] * 1e12)


def divider_p(cycles):
    ratios = divider.Divider(spread=True)
    return [ratios.next_ratio() - 16 for _ in range(cycles)]


@cocotb.test()
async def small_frequency_errors(dut):
    # second review, case 6, and DR-4: the loop open with the oscillator off by a little, either way
    corner = load_corner("tt")
    band = calibration.calibrate(corner).band
    plant = await start(dut, corner, override_bits(band))
    for error in (0.0015, -0.0015, 0.005, -0.005, 0.012, -0.012):
        plant.open_error = error
        after = await calibrate_again(dut, plant, corner, override_bits(band) | START)
        closed = plant.edge_of("hold", 0, after)
        await run_until(dut, plant, lambda: plant.edge_of("cal_fail", 1, after), LOCK_WAIT + 100, "cal_fail")
        assert plant.edge_of("locked", 1, after) is None, f"locked with the oscillator {error:+.2%} off"
        waited = plant.edge_of("cal_fail", 1, after) - closed
        assert abs(waited - LOCK_WAIT) <= 2, f"cal_fail {waited} cycles after hold fell, not {LOCK_WAIT}"
        assert not dut.hold.value, "vctrl held after a lock that never came"
        dut._log.info("oscillator %+.2f %% off: never locked, cal_fail %d cycles after the loop closed",
                      error * 100, waited)


@cocotb.test()
async def loss_of_lock_and_relock(dut):
    corner, expected, plant = await locked_at_tt(dut, AUTO_RELOCK)
    await run_cycles(dut, 100)

    # the oscillator jumps by a whole band step, faster than the loop can follow
    moved = shifted(corner, 2 * band_step_hz(corner))
    relocked = calibration.calibrate(moved)
    jump = plant.edges
    plant.set_corner(moved)
    plant.visited = []
    await run_until(dut, plant, lambda: not dut.locked.value, 64, "loss of lock")
    lost = plant.edges - jump
    await run_until(dut, plant, lambda: plant.edge_of("locked", 1, jump),
                    model_lock_cycles(moved, relocked) + 400, "lock again")
    check_calibration(dut, plant, relocked, "after the jump")
    relock = plant.edge_of("locked", 1, jump) - jump
    await run_cycles(dut, HELD_LOCK, lambda: dut.locked.value and not dut.cal_fail.value, "lock after relock")
    dut._log.info("bands %.1f MHz faster in lock: locked fell after %d cycles, band %d to %d, locked again after %d",
                  2 * band_step_hz(corner) / 1e6, lost, expected.band, relocked.band, relock)


@cocotb.test()
async def band_override(dut):
    corner = load_corner("tt")
    band = calibration.calibrate(corner).band + 1
    expected = calibration.calibrate(corner, override=band)
    plant = await start(dut, corner, override_bits(band))
    model_cycles = model_lock_cycles(corner, expected)
    await run_until(dut, plant, lambda: dut.locked.value, model_cycles + 200, "lock")
    check_calibration(dut, plant, expected, f"override {band}")
    assert plant.visited == [band], f"bands held {plant.visited}, override {band}"
    lock = plant.edge_of("locked", 1) - plant.edge_of("en", 1)
    assert abs(lock - model_cycles) <= 1, f"override: RTL locks after {lock} cycles, model after {model_cycles}"
    await run_cycles(dut, HELD_LOCK, lambda: dut.locked.value and int(dut.band.value) == band, "override lock")
    dut._log.info("band %d forced: pump code %d, lock after %d reference cycles, model %d",
                  band, expected.code, lock, model_cycles)


@cocotb.test()
async def reference_stopped(dut):
    # DR-4: the reference stops for 20 us in lock, and lock returns after it
    corner, expected, plant = await locked_at_tt(dut, AUTO_RELOCK)
    await run_cycles(dut, 100)

    plant.stop_reference()
    await Timer(1, unit="us")
    assert not dut.locked.value and dut.cal_fail.value and not dut.hold.value, \
        "1 us after the reference stopped: locked, no cal_fail, or vctrl held"
    await Timer(19, unit="us")
    assert not dut.locked.value and dut.cal_fail.value, "locked or no cal_fail while the reference is stopped"

    plant.restart_reference()
    back = plant.edges
    await run_until(dut, plant, lambda: plant.edge_of("locked", 1, back),
                    model_lock_cycles(corner, expected) + 400, "lock after the reference returned")
    await run_cycles(dut, HELD_LOCK, lambda: dut.locked.value and not dut.cal_fail.value, "lock after restart")
    assert int(dut.band.value) == expected.band
    dut._log.info("reference stopped 20 us in lock: locked low and cal_fail high within 1 us, locked again %d "
                  "reference cycles after it returned", plant.edge_of("locked", 1, back) - back)


@cocotb.test()
async def divider_stopped(dut):
    # DR-4: clk_div stops during the search and later in lock, and neither hangs the logic
    corner = load_corner("tt")
    expected = calibration.calibrate(corner)
    plant = await start(dut, corner)
    await run_cycles(dut, 2000)
    plant.divider_stopped = True
    plant.replan()
    stop = plant.edges
    await run_until(dut, plant, lambda: dut.cal_fail.value, 64, "cal_fail with clk_div stopped in the search")
    failed = plant.edges - stop
    await run_cycles(dut, 200, lambda: dut.cal_fail.value and not dut.hold.value and not dut.search.busy.value,
                     "the failed state")

    plant.divider_stopped = False
    plant.replan()
    await calibrate_again(dut, plant, corner)
    await run_until(dut, plant, lambda: dut.locked.value, LOCK_WAIT, "lock after clk_div returned")
    check_calibration(dut, plant, expected, "after clk_div returned")

    plant.divider_stopped = True
    plant.replan()
    stop = plant.edges
    await run_until(dut, plant, lambda: dut.cal_fail.value and not dut.locked.value, 64,
                    "cal_fail with clk_div stopped in lock")
    dut._log.info("clk_div stopped: cal_fail after %d reference cycles in the search and %d in lock, vctrl released",
                  failed, plant.edges - stop)


async def impossible(dut, offset_hz, label):
    corner = shifted(load_corner("tt"), offset_hz)
    expected = calibration.calibrate(corner)
    assert expected.failed, f"{label}: the model's calibration succeeds"
    plant = await start(dut, corner)
    await run_until(dut, plant, lambda: dut.cal_fail.value, 6000, "cal_fail")
    failed = plant.edge_of("cal_fail", 1) - plant.edge_of("en", 1)
    # the sequencer sets cal_fail an edge after the search's last decision
    wanted = round(startup.AMPLITUDE_SETTLE_S * corner.f_ref) + expected.cycles + 1
    assert abs(failed - wanted) <= 1, f"{label}: cal_fail after {failed} cycles, model {wanted}"
    assert int(dut.band.value) == expected.band, f"{label}: band {int(dut.band.value)}, model {expected.band}"
    await run_cycles(dut, 500, lambda: dut.cal_fail.value and not dut.hold.value and not dut.locked.value
                     and not dut.cal_done.value, "the failed state")
    dut._log.info("%s: cal_fail after %d reference cycles on band %d, vctrl released, never locked",
                  label, failed, expected.band)


@cocotb.test()
async def search_too_slow(dut):
    await impossible(dut, -0.15 * 3e9, "every band 15 % slow")


@cocotb.test()
async def search_too_fast(dut):
    await impossible(dut, 0.15 * 3e9, "every band 15 % fast")
