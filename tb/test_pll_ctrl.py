"""cocotb bench of pll_ctrl with its loops closed around the model."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import calibration, divider, mash, startup
from plant import Plant, band_step_hz, high, load_corner, shifted

PERIOD_NS = 8
CTRL, DEPTH = 0, 1
SPREAD, OVERRIDE, START, AUTO_RELOCK = 1 << 0, 1 << 1, 1 << 8, 1 << 9
LOCK_WAIT = startup.LOCK_WAIT_CYCLES  # the sequencer's wait for lock after calibration
HELD_LOCK = 400  # cycles that lock must hold after it is declared
LOCK_TIME_S = 50e-6
CLEAN_CYCLES = 256  # flag-free reference cycles in a row that declare lock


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


async def write_twice(dut, first, second, cycles):
    """Two writes to CTRL, the second taken cycles reference edges after the first (two at the least in APB3)."""
    assert cycles >= 2
    await FallingEdge(dut.clk_ref)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = CTRL, first
    await FallingEdge(dut.clk_ref)
    dut.penable.value = 1
    for _ in range(cycles - 2):
        await FallingEdge(dut.clk_ref)
        dut.psel.value = dut.penable.value = 0
    await FallingEdge(dut.clk_ref)
    dut.psel.value, dut.penable.value, dut.pwdata.value = 1, 0, second
    await FallingEdge(dut.clk_ref)
    dut.penable.value = 1
    await FallingEdge(dut.clk_ref)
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


class Watch:
    """Reference edges on which a condition that must never hold held, from now until stopped."""

    def __init__(self, dut, plant, condition):
        self.dut, self.plant, self.condition = dut, plant, condition
        self.edges = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await RisingEdge(self.dut.clk_ref)
            await Timer(2, unit="ns")
            if self.condition():
                self.edges.append(self.plant.edges)

    def stop(self):
        self.task.cancel()
        return self.edges


def held_with_spread(dut):
    return high(dut.hold) and high(dut.spread_en)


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


async def cold_start(dut, corner, name):
    expected = calibration.calibrate(corner)
    plant = await start(dut, corner)
    model_cycles = model_lock_cycles(corner, expected)
    await run_until(dut, plant, lambda: dut.locked.value, model_cycles + 200, "lock")
    check_calibration(dut, plant, expected, name)
    lock = plant.edge_of("locked", 1) - plant.edge_of("en", 1)
    dut._log.info("%s: band %d, pump code %d, lock after %d reference cycles (%.3f us), model %d",
                  name, expected.band, expected.code, lock, lock / corner.f_ref * 1e6, model_cycles)
    assert lock == model_cycles, f"{name}: RTL locks after {lock} cycles, model after {model_cycles}"
    await run_cycles(dut, HELD_LOCK, lambda: dut.locked.value and not dut.cal_fail.value, "lock")
    assert dut.cal_done.value
    return expected, lock


async def cold_start_at(dut, name):
    await cold_start(dut, load_corner(name), name)


async def locked_at(dut, corner, control=None):
    """A cold start that has reached lock."""
    expected = calibration.calibrate(corner)
    plant = await start(dut, corner, control)
    await run_until(dut, plant, lambda: dut.locked.value, model_lock_cycles(corner, expected) + 200, "lock")
    return corner, expected, plant


async def locked_at_tt(dut, control=None):
    return await locked_at(dut, load_corner("tt"), control)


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
    lead = alignment(sequence)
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


def divider_p(cycles, depth=divider.DEPTH):
    """The model's divider, p of each cycle from switch-on."""
    modulator = mash.Mash111()
    return [modulator.step(True, divider.triangle_frac(cycle, depth)) for cycle in range(cycles)]


def alignment(sequence, depth=divider.DEPTH):
    """Divider cycles between the model's first p other than 8 and the RTL's."""
    return next(k for k, p in enumerate(sequence) if p != 8) - next(
        k for k, p in enumerate(divider_p(40, depth)) if p != 8)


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
        wanted = LOCK_WAIT + startup.FAIL_CYCLES
        assert waited == wanted, f"cal_fail {waited} cycles after hold fell, model {wanted}"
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
    assert lock == model_cycles, f"override: RTL locks after {lock} cycles, model after {model_cycles}"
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
    wanted = startup.fail_cycles(corner, expected)
    assert wanted is not None, f"{label}: the model locks"
    plant = await start(dut, corner)
    await run_until(dut, plant, lambda: dut.cal_fail.value, wanted + 200, "cal_fail")
    failed = plant.edge_of("cal_fail", 1) - plant.edge_of("en", 1)
    assert failed == wanted, f"{label}: cal_fail after {failed} cycles, model {wanted}"
    assert int(dut.band.value) == expected.band, f"{label}: band {int(dut.band.value)}, model {expected.band}"
    assert plant.edge_of("locked", 1) is None, f"{label}: locked"
    await run_cycles(dut, 500, lambda: dut.cal_fail.value and not dut.hold.value and not dut.locked.value
                     and not dut.cal_done.value, "the failed state")
    dut._log.info("%s: cal_fail after %d reference cycles on band %d, as the model, vctrl released, never locked",
                  label, failed, expected.band)


@cocotb.test()
async def search_too_slow(dut):
    # no trial kept: band 0 is taken without a count, and the lock wait ends in cal_fail
    await impossible(dut, -0.15 * 3e9, "every band 15 % slow")


@cocotb.test()
async def search_too_fast(dut):
    await impossible(dut, 0.15 * 3e9, "every band 15 % fast")


def band_6_at_1016(corner):
    """The bands moved so that band 6 counts 1,016, three under the threshold, and the search keeps band 5."""
    count_hz = corner.ratio * corner.f_ref / calibration.COUNT_CYCLES
    return shifted(corner, 1016.5 * count_hz - corner.oscillator.band_hz[6])


async def calibrate_with_spread(dut, plant, expected, label, writing):
    """The writes in lock with spread off, then a calibration that must not see the triangle."""
    plant.visited = []
    after = plant.edges
    watch = Watch(dut, plant, lambda: held_with_spread(dut))
    await writing
    await run_until(dut, plant, lambda: plant.edge_of("cal_done", 1, after) or plant.edge_of("cal_fail", 1, after),
                    divider.SPREAD_CYCLES + 8000, f"{label}: the end of calibration")
    overlap = watch.stop()
    misses = []
    if overlap:
        misses.append(f"{label}: hold and spread_en both high on {len(overlap)} reference cycles, the first "
                      f"{overlap[0] - after} after the write")
    try:
        check_calibration(dut, plant, expected, label)
    except AssertionError as error:
        misses.append(str(error))
    assert not misses, "; ".join(misses)
    return plant.edge_of("hold", 1, after) - after


@cocotb.test()
async def spread_and_start_in_one_write(dut):
    # the request is high for a reference cycle, and the search must wait until it is seen to be quiet
    corner = band_6_at_1016(load_corner("tt"))
    expected = calibration.calibrate(corner)
    _, _, plant = await locked_at(dut, corner)
    await run_cycles(dut, 100)
    held = await calibrate_with_spread(dut, plant, expected, "spread and start", write(dut, CTRL, SPREAD | START))
    dut._log.info("spread and start in one write in lock, bands at band 6 = 1,016 counts: the search began %d "
                  "cycles after the write, hold and spread_en never high together, band %d and pump code %d as the "
                  "model", held, expected.band, expected.code)


@cocotb.test()
async def start_after_spread(dut):
    # start written two to six cycles after spread, each from lock with spread off
    corner = band_6_at_1016(load_corner("tt"))
    expected = calibration.calibrate(corner)
    _, _, plant = await locked_at(dut, corner)
    misses = []
    for cycles in range(2, 7):
        label = f"start {cycles} cycles after spread"
        try:
            held = await calibrate_with_spread(dut, plant, expected, label,
                                               write_twice(dut, SPREAD, SPREAD | START, cycles))
        except AssertionError as error:
            misses.append(str(error))
            held = None
        await write(dut, CTRL, 0)
        await run_until(dut, plant, lambda: dut.locked.value and not dut.spread_busy_sync.value,
                        divider.SPREAD_CYCLES + LOCK_WAIT, f"{label}: lock with spread off")
        dut._log.info("%s: %s", label, "missed" if held is None else f"the search began {held} cycles after the "
                      "write, hold and spread_en never high together, band and code as the model")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def depth_after_recalibration(dut):
    # a DEPTH written while the triangle runs is taken at the switch-on after a recalibration
    depth = divider.DEPTH // 2
    corner, expected, plant = await locked_at_tt(dut, AUTO_RELOCK)
    await write(dut, CTRL, SPREAD | AUTO_RELOCK)
    await run_until(dut, plant, lambda: dut.spread_busy_sync.value, 100, "the triangle")
    await run_cycles(dut, 500)
    await write(dut, DEPTH, depth)
    after = plant.edges
    plant.visited = []
    await write(dut, CTRL, SPREAD | AUTO_RELOCK | START)
    await run_until(dut, plant, lambda: plant.edge_of("locked", 1, after),
                    divider.SPREAD_CYCLES + model_lock_cycles(corner, expected) + 400, "lock after the start")
    check_calibration(dut, plant, expected, "after the start")
    plant.record_p = True
    plant.p_history = []
    await run_cycles(dut, divider.SPREAD_CYCLES + 200, lambda: dut.locked.value, "lock with spread on")
    step = int(dut.triangle.step_quotient.value)
    assert step == (depth << 8) // (divider.SPREAD_CYCLES // 2), \
        f"triangle step {step} after the recalibration, DEPTH {depth} gives {(depth << 8) // 2000}"
    sequence = plant.p_history
    lead = alignment(sequence, depth)
    assert 0 <= lead <= 40, f"spread started {lead} divider cycles after lock"
    wanted = divider_p(len(sequence) - lead, depth)
    mismatched = [k for k, (seen, want) in enumerate(zip(sequence[lead:], wanted)) if seen != want]
    assert not mismatched, f"p differs from the model's divider at DEPTH {depth} at {len(mismatched)} cycles"
    dut._log.info("DEPTH %d written with the triangle running, then start: step %d after the recalibration, p as "
                  "the model's divider at that depth over %d cycles", depth, step, len(wanted))


@cocotb.test()
async def divider_never_starts(dut):
    # cal_fail at the first calibration edge, and the failed state releases vctrl
    plant = await start(dut, load_corner("tt"))
    plant.divider_stopped = True
    plant.replan()
    await run_until(dut, plant, lambda: dut.cal_fail.value, 400, "cal_fail with clk_div never started")
    failed = plant.edge_of("cal_fail", 1) - plant.edge_of("en", 1)
    assert plant.last_feedback_ps is None, "clk_div started"
    assert not dut.hold.value, "vctrl held as cal_fail rises"
    await run_cycles(dut, 500, lambda: dut.cal_fail.value and not dut.hold.value and not dut.locked.value,
                     "the failed state with vctrl released")
    dut._log.info("clk_div never started: cal_fail %d cycles after en, hold low from that edge on", failed)


@cocotb.test()
async def locked_falls_with_a_start(dut):
    # a start in lock, and locked low on every cycle with hold high
    corner, expected, plant = await locked_at_tt(dut)
    await run_cycles(dut, 100)
    watch = Watch(dut, plant, lambda: high(dut.hold) and high(dut.locked))
    after = plant.edges
    plant.visited = []
    await write(dut, CTRL, START)
    await run_until(dut, plant, lambda: plant.edge_of("locked", 1, after),
                    model_lock_cycles(corner, expected) + 400, "lock after the start")
    overlap = watch.stop()
    assert not overlap, f"locked and hold both high on {len(overlap)} reference cycles, the first " \
                        f"{overlap[0] - after} after the write"
    check_calibration(dut, plant, expected, "after the start")
    fell = plant.edge_of("locked", 0, after) - after
    held = plant.edge_of("hold", 1, after) - after
    dut._log.info("start in lock: locked fell %d cycles after the write and hold rose %d after it", fell, held)


@cocotb.test()
async def target_in_band_0(dut):
    # no trial kept, band 0 taken without a count, and lock within the lock time at the model's cycle
    base = load_corner("tt")
    corner = shifted(base, base.ratio * base.f_ref - base.oscillator.band_hz[0])
    expected = calibration.calibrate(corner)
    assert expected.band == 0 and not any(kept for _, _, kept in expected.trials), "the model keeps a trial"
    model_s = startup.lock_time_s(corner, expected)
    assert model_s < LOCK_TIME_S, f"the model locks after {model_s * 1e6:.2f} us"
    _, lock = await cold_start(dut, corner, "band 0 at the target")
    assert lock / corner.f_ref < LOCK_TIME_S, f"locked {lock / corner.f_ref * 1e6:.2f} us after en"
    dut._log.info("band 0 at the target: gain counted in band %d, locked %.2f us after en, model %.2f us",
                  expected.gain_band, lock / corner.f_ref * 1e6, model_s * 1e6)


@cocotb.test()
async def lock_on_the_256th_clean_cycle(dut):
    # locked in lock, four late flags clear it, 255 clean cycles and a flag, then lock on the 256th clean cycle
    _, _, plant = await locked_at_tt(dut)
    await run_cycles(dut, 100)
    first = plant.edges + 10
    fourth = first + 3
    last = fourth + CLEAN_CYCLES
    plant.forced_late = {first, first + 1, first + 2, fourth, last}
    await run_until(dut, plant, lambda: plant.edge_of("locked", 1, first), 2 * CLEAN_CYCLES + 100,
                    "lock after the flags")
    plant.forced_late = set()
    fell = plant.edge_of("locked", 0, first)
    rose = plant.edge_of("locked", 1, first)
    # a flag reaches the detector FLAG_CYCLES edges after its reference edge
    assert fell == fourth + startup.FLAG_CYCLES, \
        f"locked fell {fell - first} cycles after the first of four flags, not {3 + startup.FLAG_CYCLES}"
    flag = last if rose > last + startup.FLAG_CYCLES else fourth
    assert rose == last + CLEAN_CYCLES + startup.FLAG_CYCLES, \
        f"locked rose after {rose - flag - startup.FLAG_CYCLES} clean cycles, not {CLEAN_CYCLES}"
    assert not dut.hold.value and not dut.cal_fail.value, "the loop opened or failed while the flags were forced"
    dut._log.info("four flags: locked fell %d cycles after the first; after 255 clean cycles and a flag, locked rose "
                  "on the %dth clean cycle after that flag", fell - first, rose - last - startup.FLAG_CYCLES)
