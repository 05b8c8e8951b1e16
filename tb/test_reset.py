"""cocotb bench of the reset and the registers of pll_ctrl."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

REF_PERIOD_PS = 8_000
DIV_PERIOD_PS = 8_150   # slides through every phase of the reference in 54 cycles
EDGE_MARGIN_PS = 1_000
RESET_CYCLES = 8
CHECK_CYCLES = 300
DIV_START_CYCLES = 20
SEARCH_WAIT_CYCLES = 200
SEED = 1

INPUTS = ("psel", "penable", "pwrite", "paddr", "pwdata", "late", "early")
IDLE_INPUTS = {name: 0 for name in INPUTS}
RESET_VALUES = {"prdata": 0, "pready": 1, "pslverr": 0, "en": 0, "hold": 0, "shift": 0, "icp": 1, "band": 0, "p": 8,
                "locked": 0, "cal_done": 0, "cal_fail": 0}
OUTPUTS = tuple(RESET_VALUES)

CTRL, DEPTH, STATUS, COUNT = 0, 1, 2, 3
FIRST_UNMAPPED, LAST_ADDRESS = 4, 15
DEPTH_RESET = 7864
START = 1 << 8
CTRL_WRITABLE = 0x02F3
DEPTH_WRITABLE = 0x1FFF
PATTERNS = (0xFFFF, 0x0000, 0x0253, 0xFDAC)


def unknown(signal):
    return LogicArray("X" * len(signal))


def now_ns():
    return get_sim_time("ns")


def unknown_outputs(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}


def assert_known(dut, label):
    unknown_bits = unknown_outputs(dut)
    assert not unknown_bits, f"{label}: unknown {unknown_bits} at {now_ns()} ns"


def assert_reset_values(dut, label):
    assert_known(dut, label)
    wrong = {name: int(getattr(dut, name).value) for name, value in RESET_VALUES.items()
             if int(getattr(dut, name).value) != value}
    assert not wrong, f"{label}: {wrong} at {now_ns()} ns, reset values are {RESET_VALUES}"


def set_inputs_unknown(dut):
    for name in INPUTS:
        getattr(dut, name).value = unknown(getattr(dut, name))


def set_inputs(dut, values):
    for name, value in values.items():
        getattr(dut, name).value = value


def random_inputs(dut, generator):
    return {name: generator.getrandbits(len(getattr(dut, name))) for name in INPUTS}


class Clocks:
    """clk_ref and clk_div, with the start of each so that a moment clear of their edges can be found."""

    def __init__(self, dut):
        self.ref = Clock(dut.clk_ref, REF_PERIOD_PS, unit="ps")
        self.div = Clock(dut.clk_div, DIV_PERIOD_PS, unit="ps")
        self.starts = {}

    def start(self, clock):
        clock.start(start_high=False)
        self.starts[clock] = get_sim_time("ps")

    def clear_of_edges(self, moment):
        for clock, start in self.starts.items():
            half_period = int(clock.period) // 2
            if not EDGE_MARGIN_PS <= (moment - start) % half_period <= half_period - EDGE_MARGIN_PS:
                return False
        return True

    async def quiet_moment(self):
        """Wait for a moment at least EDGE_MARGIN_PS from every edge of a running clock."""
        start = get_sim_time("ps")
        moment = start + 1
        while not self.clear_of_edges(moment):
            moment += 1
        await Timer(moment - start, unit="ps")


class OutputCheck:
    """Fails on an unknown bit of any output after each edge of clk_ref."""

    def __init__(self, dut, label):
        self.dut = dut
        self.label = label
        self.edges = 0
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await ValueChange(self.dut.clk_ref)
            await ReadOnly()
            assert_known(self.dut, f"{self.label}, clk_ref edge {self.edges}")
            self.edges += 1

    def stop(self):
        self.task.cancel()
        assert self.edges >= 2 * CHECK_CYCLES - 1, f"{self.label}: only {self.edges} clk_ref edges checked"


async def drive_random_inputs(dut, generator):
    while True:
        await FallingEdge(dut.clk_ref)
        set_inputs(dut, random_inputs(dut, generator))


async def reset(dut, clocks, label):
    """Assert rst_n, check the reset values at once and after each rising edge of clk_ref, and release rst_n."""
    await clocks.quiet_moment()
    dut.rst_n.value = 0
    await ReadOnly()
    assert_reset_values(dut, f"{label}, as rst_n falls")
    for cycle in range(RESET_CYCLES):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        assert_reset_values(dut, f"{label}, reset cycle {cycle}")
    await clocks.quiet_moment()
    dut.rst_n.value = 1


async def check_after_reset(dut, label):
    check = OutputCheck(dut, label)
    await ClockCycles(dut.clk_ref, CHECK_CYCLES)
    check.stop()
    return check.edges


@cocotb.test()
async def reset_with_inputs_unknown(dut):
    # Must run first, while every register still holds its power-up X.
    assert get_sim_time() == 0, "this case needs the power-up state at time 0"
    # No process has run yet, so even the constant pready is still Z.
    known = [name for name in OUTPUTS if getattr(dut, name).value.is_resolvable]
    assert not known, f"{known} already known at time 0, before reset"

    set_inputs_unknown(dut)
    dut.rst_n.value = 0
    await ReadOnly()
    assert_reset_values(dut, "time 0")
    await Timer(1, unit="ns")
    clocks = Clocks(dut)
    clocks.start(clocks.ref)
    clocks.start(clocks.div)
    await reset(dut, clocks, "inputs X")
    edges = await check_after_reset(dut, "inputs X")
    dut._log.info("every output unknown at time 0, reset values from time 0, every output known on %d "
                  "clk_ref edges after release with every input X and both clocks running", edges)


@cocotb.test()
async def reset_with_inputs_random(dut):
    generator = random.Random(SEED)
    set_inputs(dut, random_inputs(dut, generator))
    dut.rst_n.value = 1
    clocks = Clocks(dut)
    clocks.start(clocks.ref)
    clocks.start(clocks.div)
    driver = cocotb.start_soon(drive_random_inputs(dut, generator))
    await ClockCycles(dut.clk_ref, RESET_CYCLES)
    await reset(dut, clocks, "inputs random")
    edges = await check_after_reset(dut, "inputs random")
    driver.cancel()
    dut._log.info("reset values, and every output known on %d clk_ref edges after release, with every input "
                  "random on each reference cycle (seed %d) and both clocks running", edges, SEED)


@cocotb.test()
async def reset_with_divider_stopped(dut):
    set_inputs_unknown(dut)
    dut.rst_n.value = 1
    dut.clk_div.value = 0
    clocks = Clocks(dut)
    clocks.start(clocks.ref)
    await ClockCycles(dut.clk_ref, RESET_CYCLES)
    await reset(dut, clocks, "clk_div stopped")
    check = OutputCheck(dut, "clk_div stopped")

    await FallingEdge(dut.clk_ref)
    dut.clk_div.value = unknown(dut.clk_div)
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk_ref)
        if dut.en.value == 1:
            break
    assert dut.en.value == 1, f"en is {dut.en.value} {RESET_CYCLES} reference cycles after reset"
    await ClockCycles(dut.clk_ref, DIV_START_CYCLES)
    await clocks.quiet_moment()
    clocks.start(clocks.div)
    await ClockCycles(dut.clk_ref, CHECK_CYCLES)
    check.stop()
    dut._log.info("every output known on %d clk_ref edges with every input X, clk_div held at 0 through reset "
                  "release, X until %d cycles after en rose, then running", check.edges, DIV_START_CYCLES)


async def running_after_reset(dut, label):
    """Both clocks running with idle inputs, then one reset."""
    set_inputs(dut, IDLE_INPUTS)
    dut.rst_n.value = 1
    clocks = Clocks(dut)
    clocks.start(clocks.ref)
    clocks.start(clocks.div)
    await ClockCycles(dut.clk_ref, RESET_CYCLES)
    await reset(dut, clocks, label)
    return clocks


@cocotb.test()
async def reset_during_calibration(dut):
    clocks = await running_after_reset(dut, "first reset")
    for _ in range(SEARCH_WAIT_CYCLES):
        await RisingEdge(dut.clk_ref)
        if dut.search_busy.value == 1:
            break
    assert dut.search_busy.value == 1, f"no band search {SEARCH_WAIT_CYCLES} reference cycles after reset"
    await ClockCycles(dut.clk_ref, DIV_START_CYCLES)
    await ReadOnly()
    assert dut.search_busy.value == 1, "band search ended early"
    calibrating = {name: int(getattr(dut, name).value) for name in ("en", "hold", "band")}
    assert calibrating == {"en": 1, "hold": 1, "band": 0b1000}, f"outputs in the first trial {calibrating}"

    await FallingEdge(dut.clk_ref)
    set_inputs_unknown(dut)
    await reset(dut, clocks, "reset in the band search")
    edges = await check_after_reset(dut, "reset in the band search")
    dut._log.info("reset in the first trial of the band search (en, hold, band %s) gives the reset values at once, "
                  "and every output known on %d clk_ref edges after release with every input X",
                  calibrating, edges)


class Apb:
    """APB3 requester on clk_ref, one transfer at a time with an idle cycle after each."""

    def __init__(self, dut):
        self.dut = dut

    async def transfer(self, address, write, data=0):
        """(prdata, pslverr) sampled in the access phase."""
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        set_inputs(dut, {"psel": 1, "penable": 0, "pwrite": int(write), "paddr": address, "pwdata": data})
        await FallingEdge(dut.clk_ref)
        dut.penable.value = 1
        await ReadOnly()
        assert dut.pready.value == 1, f"pready is {dut.pready.value} in the access phase at {now_ns()} ns"
        assert dut.prdata.value.is_resolvable and dut.pslverr.value.is_resolvable, \
            f"prdata {dut.prdata.value}, pslverr {dut.pslverr.value} in the access phase at {now_ns()} ns"
        response = int(dut.prdata.value), int(dut.pslverr.value)
        await FallingEdge(dut.clk_ref)
        set_inputs(dut, {"psel": 0, "penable": 0, "pwrite": 0, "paddr": 0, "pwdata": 0})
        return response

    async def write(self, address, data):
        _, error = await self.transfer(address, True, data)
        return error

    async def read(self, address):
        return await self.transfer(address, False)

    async def expect(self, address, value, label):
        data, error = await self.read(address)
        assert not error, f"{label}: pslverr on a read of address {address}"
        assert data == value, f"{label}: address {address} reads {data:#06x}, expected {value:#06x}"

    async def write_ok(self, address, data):
        assert not await self.write(address, data), f"pslverr on a write of {data:#06x} to address {address}"


@cocotb.test()
async def register_access(dut):
    clocks = await running_after_reset(dut, "register reset")
    await ClockCycles(dut.clk_ref, 2)
    apb = Apb(dut)

    # within the 1 us amplitude wait, so STATUS is still at its reset value
    for address, value in ((CTRL, 0), (DEPTH, DEPTH_RESET), (STATUS, 0), (COUNT, 0)):
        await apb.expect(address, value, "reset value")
    for address in (STATUS, COUNT):
        assert await apb.write(address, 0xFFFF), f"no pslverr on a write to address {address}"
        await apb.expect(address, 0, "after a refused write")

    for data in PATTERNS:
        await apb.write_ok(CTRL, data)
        await apb.expect(CTRL, data & CTRL_WRITABLE, f"CTRL after writing {data:#06x}")
        await apb.write_ok(DEPTH, data)
        await apb.expect(DEPTH, data & DEPTH_WRITABLE, f"DEPTH after writing {data:#06x}")

    ctrl = PATTERNS[2] & CTRL_WRITABLE
    depth = PATTERNS[-1] & DEPTH_WRITABLE
    await FallingEdge(dut.clk_ref)
    start_task = cocotb.start_soon(apb.write(CTRL, ctrl | START))
    pulse = []
    for _ in range(6):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        pulse.append(int(dut.start.value))
    assert not await start_task, "pslverr on a write to CTRL with start set"
    assert pulse.count(1) == 1, f"start over the reference cycles of a write with bit 8 set: {pulse}"
    await apb.expect(CTRL, ctrl, "CTRL after writing start")

    for address in (STATUS, COUNT):
        data, error = await apb.read(address)
        assert not error, f"pslverr on a read of address {address}"
    for address in (STATUS, COUNT, *range(FIRST_UNMAPPED, LAST_ADDRESS + 1)):
        for data in (0x0000, 0xFFFF):
            assert await apb.write(address, data), f"no pslverr on a write of {data:#06x} to address {address}"
            await apb.expect(CTRL, ctrl, f"CTRL after a write to address {address}")
            await apb.expect(DEPTH, depth, f"DEPTH after a write to address {address}")
    for address in range(FIRST_UNMAPPED, LAST_ADDRESS + 1):
        _, error = await apb.read(address)
        assert error, f"no pslverr on a read of address {address}"
        await apb.expect(CTRL, ctrl, f"CTRL after a read of address {address}")
        await apb.expect(DEPTH, depth, f"DEPTH after a read of address {address}")
    dut._log.info("reset values of CTRL, DEPTH, STATUS and COUNT, CTRL and DEPTH written and read back, start reads "
                  "0 and pulses once, pslverr with CTRL and DEPTH kept on writes to STATUS and COUNT and on every "
                  "access to addresses 4 to 15")
