"""The analog part around pll_ctrl: the model's oscillator and loop, the divider and the PFD's flags."""

import copy
import json
from pathlib import Path

import numpy as np
from cocotb.triggers import Event, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import calibration, loop, oscillator, parameters, startup

CORNERS = Path(__file__).resolve().parents[1] / "tests" / "cases" / "corners"
FLAG_PS = startup.FLAG_S * 1e12
START_PS = 50_000  # first divider edge after en, while the amplitude grows
# A count opens on a reference edge. The divider's edge comes 10 ps before it, so the count holds the whole
# periods of its window, as the model's count does.
LEAD_PS = 10
WATCHED = ("en", "hold", "shift", "band", "icp", "locked", "cal_done", "cal_fail")


def load_corner(name):
    """A corner of the model bench, the bands it did not run filled in on a straight line through those it did."""
    corner = parameters.from_dict(json.loads((CORNERS / f"{name}.json").read_text())["corner"])
    bands = corner.oscillator.band_hz
    known = [b for b in range(16) if bands[b] is not None]
    slope, intercept = np.polyfit(known, [bands[b] for b in known], 1)
    corner.oscillator.band_hz = [bands[b] if bands[b] is not None else float(intercept + slope * b) for b in range(16)]
    return corner


def band_step_hz(corner):
    return float(np.mean(np.abs(np.diff(corner.oscillator.band_hz))))


def shifted(corner, offset_hz):
    """Every band and the tuning curve moved by offset_hz."""
    moved = copy.deepcopy(corner)
    osc = moved.oscillator
    osc.band_hz = [f + offset_hz for f in osc.band_hz]
    osc.tuning_hz = [f + offset_hz for f in osc.tuning_hz]
    osc.shift_hz += offset_hz
    return moved


def high(signal):
    value = signal.value
    return value.is_resolvable and int(value) == 1


class Pfd:
    """Tristate PFD. Its flag flip-flops sample up and dn a flag's time after their own edges."""

    IDLE, UP, DOWN = 0, 1, 2

    def __init__(self):
        self.state = self.IDLE

    def reference(self):
        self.state = self.IDLE if self.state == self.DOWN else self.UP

    def feedback(self):
        self.state = self.IDLE if self.state == self.UP else self.DOWN


class Plant:
    """Drives clk_div, late and early from the RTL's en, hold, shift, band, icp and p.

    With hold high vctrl is parked, at vdd/2 or with shift at 0.7 vdd, and the divider runs at the band's
    settled frequency there. When hold falls the model's loop starts from 0.7 vdd with the first edges
    together, and each reference cycle it takes the pump code and the ratio 16 + p that the RTL sets.
    With open_error set, the oscillator runs that fraction off the ratio of 24 instead, with the loop open.
    While the reference is stopped the oscillator keeps its last frequency, and when it returns the loop
    starts again as after calibration.
    """

    def __init__(self, dut, corner, reference_clock):
        self.dut = dut
        self.corner = corner
        self.reference_clock = reference_clock
        self.period_ps = 1e12 / corner.f_ref
        self.pfd = Pfd()
        self.loop = None  # the model's loop while it runs closed
        self.loop_code = None
        self.free_hz = None  # oscillator frequency while the loop runs open
        self.open_error = None
        self.divider_stopped = False
        self.reference_stopped = False
        self.edges = 0  # reference edges since start
        self.loop_start_ps = None  # reference edge of the loop's cycle 0
        self.loop_cycle = 0
        self.next_opening_ps = None
        self.next_aligned_ps = None
        self.last_feedback_ps = None
        self.planned_ps = None
        self.changed = Event()
        self.held = None  # (band, shift) on the last reference edge, while held
        self.running = False  # en seen high on an earlier reference edge
        self.visited = []  # bands held for a count, in order
        self.record_p = False
        self.p_history = []
        self.seen = {}
        self.events = []  # (reference edge, signal, value) at each change
        self.forced_late = set()  # reference edges whose late flag is set whatever the phase

    def held_hz(self, band, shift):
        """What the model's calibration counts: the band at vdd/2, or its curve's point at 0.7 vdd."""
        if shift:
            return oscillator.Tuning(self.corner.oscillator, band).shift_hz
        return self.corner.oscillator.band_hz[band]

    def set_corner(self, corner):
        """New bands, for instance shifted. A running loop continues on them in phase."""
        self.corner = corner
        if self.loop is not None:
            band = self.loop.tuning.band
            end = self.window_end(band)
            if end is None:
                running = loop.Loop(corner, band, self.loop_code)
                running.state, running.divided = self.loop.state, self.loop.divided
                self.loop = running
            else:
                self.loop, self.free_hz = None, end
        self.replan()

    def window_end(self, band):
        """The end of the band's curve that the loop runs to, or None when the ratio of 24 lies within it."""
        target = self.corner.ratio * self.corner.f_ref
        tuning = oscillator.Tuning(self.corner.oscillator, band)
        low, high_end = tuning.frequency(tuning.low), tuning.frequency(tuning.high)
        if low < target < high_end:
            return None
        return high_end if high_end < target else low

    def hold(self):
        return high(self.dut.hold)

    # reference side

    async def reference_side(self):
        while True:
            await RisingEdge(self.dut.clk_ref)
            now = get_sim_time("ps")
            self.edges += 1
            if self.hold() or not high(self.dut.en):
                self.pfd.state = Pfd.IDLE
                self.dut.late.value = 0
                self.dut.early.value = 0
            else:
                self.pfd.reference()
            await Timer(FLAG_PS, "ps")
            if not self.hold():
                self.dut.late.value = int(self.pfd.state == Pfd.UP or self.edges in self.forced_late)
            self.watch(now)

    def watch(self, edge_ps):
        """What the reference edge changed."""
        for name in WATCHED:
            value = getattr(self.dut, name).value
            value = int(value) if value.is_resolvable else str(value)
            if self.seen.get(name) != value:
                self.seen[name] = value
                self.events.append((self.edges, name, value))
        if not high(self.dut.en):
            return

        held = (int(self.dut.band.value), int(self.dut.shift.value))
        if self.hold():
            if held != self.held:
                settle = calibration.SHIFT_SETTLE_CYCLES if held[1] else calibration.BAND_SETTLE_CYCLES
                self.next_opening_ps = edge_ps + settle * self.period_ps
                if self.held is None and self.running or self.held is not None and held[0] != self.held[0]:
                    self.visited.append(held[0])
            self.held = held
            self.running = True
            if self.loop is not None or self.free_hz is not None:
                self.loop, self.free_hz = None, None
                self.replan()
        else:
            self.held = None
            self.running = True
            if self.loop is None and self.free_hz is None and not self.reference_stopped:
                self.close_loop(edge_ps + self.period_ps)

    def close_loop(self, first_edge_ps):
        """Loop from 0.7 vdd with the first edges together, or open as open_error sets."""
        band = int(self.dut.band.value)
        end = self.window_end(band)
        if self.open_error is not None:
            self.free_hz = self.corner.ratio * self.corner.f_ref * (1 + self.open_error)
        elif end is not None:
            # No vctrl in the band's window gives the ratio of 24, so the pump drives vctrl to the window's end.
            self.free_hz = end
        else:
            self.loop_code = int(self.dut.icp.value)
            self.loop = loop.Loop(self.corner, band, self.loop_code)
            self.loop.start(calibration.SHIFT_LEVEL * self.corner.vdd, 0.0)
            self.loop_start_ps = first_edge_ps
            self.loop_cycle = 0
        self.next_aligned_ps = first_edge_ps
        self.replan()

    # divider side

    def ratio(self):
        return 16 + int(self.dut.p.value)

    def free_period_ps(self):
        if self.loop is not None:
            return 1e12 * self.ratio() / self.loop.frequency(self.loop.state)
        if self.free_hz is not None:
            return 1e12 * self.ratio() / self.free_hz
        band, shift = int(self.dut.band.value), int(self.dut.shift.value)
        return 1e12 * self.ratio() / self.held_hz(band, shift)

    def tracking(self):
        return self.loop is not None and not self.reference_stopped

    def next_feedback_ps(self, now):
        """Time of the next rising edge of clk_div, or None while it is stopped.

        It is planned a flag's time after the last edge, so an opening up to that time after the
        planned edge still gets its edge.
        """
        if self.divider_stopped or not high(self.dut.en):
            return None
        if self.last_feedback_ps is None:
            return now + START_PS
        if self.tracking():
            self.next_aligned_ps = None
            edge = self.loop_start_ps + self.loop_cycle * self.period_ps + self.loop.error() * 1e12
            if edge <= now:
                raise RuntimeError(f"the loop's feedback edge at {edge:.0f} ps is already past at {now:.0f} ps")
            return edge
        if self.next_aligned_ps is not None:
            edge, self.next_aligned_ps = self.next_aligned_ps, None
            return max(edge, now + 1)
        edge = self.last_feedback_ps + self.free_period_ps()
        opening = self.next_opening_ps
        if opening is not None and opening - LEAD_PS <= edge + FLAG_PS:
            if opening - LEAD_PS <= now:
                raise RuntimeError(f"a count opening at {opening:.0f} ps was missed at {now:.0f} ps")
            edge = opening - LEAD_PS
            self.next_opening_ps = None
        return max(edge, now + 1)

    def replan(self):
        self.planned_ps = None
        self.changed.set()

    async def divider_side(self):
        self.dut.clk_div.value = 0
        while True:
            now = get_sim_time("ps")
            if self.planned_ps is None:
                self.planned_ps = self.next_feedback_ps(now)
            edge = self.planned_ps
            self.changed.clear()
            if edge is None:
                await First(self.changed.wait(), Timer(round(self.period_ps), "ps"))
                self.planned_ps = None
                continue
            await First(self.changed.wait(), Timer(max(1, round(edge) - now), "ps"))
            if self.planned_ps is None or get_sim_time("ps") < round(edge):
                continue

            self.dut.clk_div.value = 1
            self.last_feedback_ps = edge
            self.planned_ps = None
            closed = not self.hold() and (self.loop is not None or self.free_hz is not None)
            # an edge of the held divider just before the loop closes is not one of the loop's
            tracked = self.tracking()
            if closed:
                self.pfd.feedback()
            await Timer(FLAG_PS, "ps")
            if closed and not self.hold():
                self.dut.early.value = int(self.pfd.state == Pfd.DOWN)
            ratio = self.ratio()
            if self.record_p:
                self.p_history.append(ratio - 16)
            if tracked and self.tracking():
                self.loop.step(ratio)
                self.loop_cycle += 1

            now = get_sim_time("ps")
            self.planned_ps = self.next_feedback_ps(now)
            following = self.planned_ps if self.planned_ps is not None else edge + self.period_ps
            fall = max(now + 1, round(0.5 * (edge + following)))
            if self.planned_ps is not None and round(self.planned_ps) <= fall:
                self.planned_ps = fall + 1
            await Timer(fall - now, "ps")
            self.dut.clk_div.value = 0

    # reference clock

    def stop_reference(self):
        self.reference_stopped = True
        if self.loop is not None:
            self.free_hz = self.loop.frequency(self.loop.state)
            self.loop = None
        self.reference_clock.stop()

    def restart_reference(self):
        self.reference_stopped = False
        self.free_hz = None
        self.reference_clock.start(start_high=False)
        self.replan()

    # what the RTL did

    def edge_of(self, name, value, after=0):
        """First reference edge after edge `after` on which name took value."""
        for edge, signal, seen in self.events:
            if signal == name and seen == value and edge > after:
                return edge
        return None
