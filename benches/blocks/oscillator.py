"""Oscillator runs at one corner, with its real loads, and the band search and gain calibration on their counts."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from benches.blocks.context import ROOT, BenchError
from measure import edges, ngspice, spice
from model import calibration as model_calibration
from model.calibration import COUNT_CYCLES as SEARCH_CYCLES, THRESHOLD

F_REF = 125e6
RATIO = 24
BANDS = 16
MIDDLE = 0.5
SHIFT = 0.7
TUNING_GRID = (0.3, 0.45, 0.6, 0.75, 0.9)

MAXSTEP = 6.7e-12


def divider_loads(name=""):
    """The MMD's first cell on ck and div2 on ckb as the charge each draws a cycle, 25 fC and 11.4 fC over 1.2 V in
    band 8 at tt. vco_buf's inverters keep them off the tank. Against the cells themselves this moved the frequency
    by 1 kHz and cut the run's CPU time by 55 %."""
    return f"Cmmd{name} ck{name} 0 21f\nCdiv2{name} ckb{name} 0 9f"


# The oscillator's loads in the loop, on nets ck, ckb, ib_cp, ib_cml and ib_track.
LOADS = f"""* the MMD's first cell and div2
{divider_loads()}

* pump, output buffer and tracking integrator bias inputs
XMload ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=2u ng=1
XMcml ib_cml ib_cml 0 0 sg13_lv_nmos w=0.5u l=0.26u ng=1
XMtrack ib_track ib_track 0 0 sg13_lv_nmos w=2u l=2u ng=2"""
VBIAS_START = 0.5
KICK = 0.05
# Frequency is read over three divider periods, so the divider's load pattern drops out. At ss the edges of one
# 24-cycle reading scatter by about 1 MHz with the time step, while vbias stays put.
READ_CYCLES = 3 * RATIO
WINDOW = 1 / F_REF
# A reading counts as settled when the frequency read over the three periods before differs by less than this,
# a third of one count of the band search. The separation is longer than a reading down to 2.77 GHz.
SETTLED_HZ = 1.0e6
SEPARATION = 26e-9

# schedule; every reading is checked for settling, and a run whose readings have not settled runs again with
# its holds doubled
SETTLE_RUNS = 3
START_HOLD = 120e-9
BAND_HOLD = 80e-9
VCTRL_RAMP = 10e-9
VCTRL_HOLD = 75e-9
GAIN_STEP = 0.05
FROZEN_START = 55e-9
FROZEN_RAMP = 2e-9
FROZEN_HOLD = 55e-9


def count(frequency):
    """clk_div rising edges over the search's 1,024 reference cycles."""
    return math.floor(frequency * SEARCH_CYCLES / (RATIO * F_REF))


def search(band_counts):
    """Band search, four decisions MSB first; a trial band is kept when its count is at or above the threshold.

    band_counts maps a band to its count at vdd/2 and needs only the bands that the search visits.
    """
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        if band_counts[trial] >= THRESHOLD:
            band = trial
    return band


def pump_code(count_mid, count_shift):
    """The model's pump code for the difference of the two counts."""
    return model_calibration.pump_code(count_shift - count_mid)


def settled_frequency(rising, end):
    """Frequency over the last cycles before end, and its change from the same count of cycles a separation
    earlier."""
    last = frequency_before(rising, end)
    return last, last - frequency_before(rising, end - SEPARATION)


def rising_edges(rising):
    rising = np.asarray(rising, dtype=float)
    if rising.ndim != 1 or not np.all(np.isfinite(rising)) or not np.all(np.diff(rising) > 0):
        raise ValueError("clock edges must be finite and ascending")
    return rising


def frequency_before(rising, end):
    rising = rising_edges(rising)
    rising = rising[rising <= end]
    if len(rising) < READ_CYCLES + 1:
        raise ValueError(f"{len(rising)} clock edges before {end * 1e9:.2f} ns")
    return READ_CYCLES / (rising[-1] - rising[-1 - READ_CYCLES])


def mean_charge(time, current, start, stop):
    """Charge delivered from the run's start, averaged over a window so the oscillator's ripple drops out."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time and current must be finite and of equal length")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"too few samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.trapezoid(charge[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def cycles_between(rising, start, stop):
    """Cycles of a clock between two times, fractions interpolated between its rising edges."""
    rising = rising_edges(rising)
    if len(rising) < 2 or start < rising[0] or stop > rising[-1] or not start < stop:
        raise ValueError(f"no clock edges around {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    index = np.arange(len(rising), dtype=float)
    return float(np.interp(stop, rising, index) - np.interp(start, rising, index))


def local_slope(volts, values, at):
    """Slope of a curve at a point, from the two points around it."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(volts) < 2 or volts.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("a curve needs as many finite values as points")
    if not np.all(np.diff(volts) > 0):
        raise ValueError("points must ascend")
    index = int(np.clip(np.searchsorted(volts, at), 1, len(volts) - 1))
    return float((values[index] - values[index - 1]) / (volts[index] - volts[index - 1]))


def crossing_point(volts, frequencies, target):
    """vctrl where a rising tuning curve reaches target, linear between points."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.diff(frequencies) > 0):
        raise ValueError("frequency does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"{target / 1e9:.4f} GHz outside {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, frequencies, volts))


def subcircuit(path, cell):
    text = path.read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"no subcircuit {cell} in {path}")
    ports = [word.lower() for word in body[1].split() if "=" not in word]
    lines = []
    for line in body[2].split("\n"):
        line = line.split(";")[0].strip()
        if line and line[0] not in "*+.":
            lines.append(line.split())
    return ports, lines


def inner_nodes(cell):
    """Nodes of a leaf that are not its ports."""
    ports, lines = subcircuit(ROOT / "circuits" / f"{cell}.spice", cell)
    nodes = set()
    for words in lines:
        named = [word for word in words[1:] if "=" not in word]
        nodes.update(word.lower() for word in (named[:-1] if words[0][0].lower() == "x" else named[:2]))
    return sorted(nodes - set(ports) - {"0"})


def oscillator_leaves(frozen):
    """The leaves of the oscillator as circuits/vco.spice wires them, its inner nets at the top level.

    Frozen, the amplitude loop drives a net of its own and leaves vbias where it was preset.
    """
    ports, lines = subcircuit(ROOT / "circuits" / "vco.spice", "vco")
    outside = {"vdd": "vdd_osc", "vss": "0", "en": "hi", "vctrl": "vctrl", "vtrack": "vtrack", "band0": "band0", "band1": "band1",
               "band2": "band2", "band3": "band3", "ib": "ib_amp", "ck": "ck", "ckb": "ckb"}
    if set(ports) != set(outside):
        raise BenchError(f"vco ports {ports} are not {sorted(outside)}")
    out = []
    for words in lines:
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        renamed = [words[0]]
        for word in words[1:]:
            node = outside.get(word.lower(), word) if "=" not in word else word
            if frozen and model == "vco_amp" and word.lower() == "vbias":
                node = "vbias_amp"
            renamed.append(node)
        out.append(" ".join(renamed))
    return "\n".join(out)


@dataclass
class Segment:
    band: int
    vctrl: float
    ramp: float
    hold: float
    start: float = 0.0


@dataclass
class Reading:
    band: int
    vctrl: float
    frequency: float
    drift: float
    charge: float
    state: dict = field(default_factory=dict)


class Oscillator:
    """Runs of the oscillator from its leaves, loaded as in the loop, at the context's corner."""

    def __init__(self, context):
        self.context = context
        self.vdd = context.vdd
        self.state_nodes = ["vbias"] + [f"xamp.{node}" for node in inner_nodes("vco_amp")]

    def bits(self, band):
        return [band >> bit & 1 for bit in range(4)]

    def deck(self, name, segments, preset, frozen=False, states=()):
        """One transient through the segments; states lists the segments whose amplitude-loop state is read."""
        vdd = self.vdd
        time = 0.0
        band_points = [[(0.0, bit)] for bit in self.bits(segments[0].band)]
        vctrl_points = [(0.0, segments[0].vctrl)]
        for segment in segments:
            segment.start = time
            for bit, points in zip(self.bits(segment.band), band_points):
                if bit != points[-1][1]:
                    points += [(time, points[-1][1]), (time + 50e-12, bit)]
            if segment.vctrl != vctrl_points[-1][1]:
                vctrl_points += [(time, vctrl_points[-1][1]), (time + segment.ramp, segment.vctrl)]
            time += segment.ramp + segment.hold
        stop = time

        def pwl(points, scale):
            return "pwl(" + " ".join(f"{at:.6g} {value * scale:.6g}" for at, value in points) + ")"

        sources = []
        for bit, points in enumerate(band_points):
            # the bench's inverter turns the source's inverse into the band bit
            inverse = [(at, 1 - value) for at, value in points]
            sources.append(f"Vband{bit} bandin{bit} 0 {pwl(inverse, vdd)}")
            sources.append(f"Xband{bit} band{bit} bandin{bit} vbench 0 sg13g2_inv_1")
        preset = preset or {"vbias": VBIAS_START * vdd}
        vbias = preset["vbias"]
        settled = "\n".join(f".ic v({node})={value:.6g}" for node, value in preset.items())
        if frozen:
            # The amplitude loop drives its own net, and vbias keeps its preset on the core's centre-tap capacitor.
            settled += f"\n.ic v(vbias_amp)={vbias:.6g}"
        measures = []
        for index in states:
            end = segments[index].start + segments[index].ramp + segments[index].hold
            for number, node in enumerate(self.state_nodes):
                measures.append(f"meas tran s{index}_{number} avg v({node}) from={end - WINDOW:.6g} to={end:.6g}")
                measures.append(f"echo STATE {index} {number} $&s{index}_{number}")
        measure_text = "\n".join(measures)
        return f"""* oscillator runs, {len(segments)} segments
{self.context.includes()}

* the oscillator on its own supply, the IP's other blocks on vdd, the bench's cells on vbench
Vosc vdd_osc 0 {{vdd}}
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Vctrl vctrl 0 {pwl(vctrl_points, 1.0)}
Vtrack vtrack 0 {{vdd/2}}
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo
{chr(10).join(sources)}

Xbias vdd 0 hi ib_cp ib_amp ib_cml ib_track bias_cgm
{oscillator_leaves(frozen)}
{LOADS}

{settled}
.ic v(g_p)={vbias + KICK:.6g} v(g_n)={vbias - KICK:.6g}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(f"v({node})" for node in dict.fromkeys(["ck", "vbias"] + (self.state_nodes if states else [])))} i(vctrl)
tran {MAXSTEP} {stop:.6g} 0 {MAXSTEP}
wrdata {name}.dat v(ck) v(vbias) i(vctrl)
{measure_text}
echo RUN DONE
.endc
.end
"""

    def run(self, name, segments, preset=None, frozen=False, states=()):
        """Readings at the end of each segment's hold."""
        text = self.context.run(name, self.deck(name, segments, preset, frozen, states))
        values = {}
        for index, number, value in re.findall(r"(?m)^STATE (\d+) (\d+) (\S+)\s*$", text):
            values[(int(index), int(number))] = float(value)
        try:
            data = spice.read_wrdata(self.context.folder / f"{name}.dat", names=["v(ck)", "v(vbias)", "i(vctrl)"])
            self.rising = edges.crossings(data["time"], data["v(ck)"], 0.5 * self.vdd, "rise")
            readings = []
            for index, segment in enumerate(segments):
                end = segment.start + segment.ramp + segment.hold
                frequency, drift = settled_frequency(self.rising, end)
                charge = -mean_charge(data["time"], data["i(vctrl)"], end - WINDOW, end)
                state = {}
                if index in states:
                    for number, node in enumerate(self.state_nodes):
                        if (index, number) not in values:
                            raise ValueError(f"no state of {node} in {name}.log")
                        state[node] = values[(index, number)]
                readings.append(Reading(segment.band, segment.vctrl, frequency, drift, charge, state))
        except (ValueError, ngspice.SimulationError) as problem:
            raise BenchError(f"{name}: {problem}") from None
        return readings

    def check_settled(self, name, readings):
        for reading in readings:
            if abs(reading.drift) > SETTLED_HZ:
                raise BenchError(f"{name}: band {reading.band} at {reading.vctrl:.3f} V still moves "
                                 f"{reading.drift / 1e6:.2f} MHz in its last {SEPARATION * 1e9:.0f} ns")

    def run_settled(self, name, segments_for, preset=None, frozen=False, states=()):
        """Runs until every reading has settled, the holds doubled after each unsettled run, three runs at most.

        segments_for(scale) gives the segments with their holds scaled.
        """
        for attempt in range(SETTLE_RUNS):
            segments = segments_for(2 ** attempt)
            readings = self.run(name, segments, preset=preset, frozen=frozen, states=states)
            if all(abs(reading.drift) <= SETTLED_HZ for reading in readings):
                return segments, readings
        self.check_settled(name, readings)

    # measurements

    def search_bands(self, neighbours=True):
        """Settled frequency at vdd/2 of the bands that the search counts, and of the chosen band's neighbours.

        The logic counts four bands, MSB first, so only those run, each with its bits steady from the start (a
        band change turns the bank's switch gates over some tens of ns) and preset with the state of the band
        run before it. The neighbours give the model the chosen band's step, and a bench that needs no step
        leaves them out. Returns 16 frequencies, None for a band not run, the readings, and the chosen band.
        """
        middle = MIDDLE * self.vdd
        readings, band, previous = {}, 0, None

        def visit(number):
            nonlocal previous
            preset = readings[previous].state if previous is not None else None
            name = f"oscillator_band{number}"
            hold = BAND_HOLD if preset and abs(number - previous) == 1 else START_HOLD
            _, reading = self.run_settled(name, lambda scale: [Segment(number, middle, 0.0, hold * scale)],
                                          preset=preset, states=[0])
            readings[number] = reading[0]
            previous = number

        for bit in (3, 2, 1, 0):
            trial = band | 1 << bit
            visit(trial)
            if count(readings[trial].frequency) >= THRESHOLD:
                band = trial
        for number in (band - 1, band + 1, band) if neighbours else (band,):
            if 0 <= number < BANDS and number not in readings:
                visit(number)
        return ([readings[b].frequency if b in readings else None for b in range(BANDS)], readings, band)

    def tuning_points(self):
        held = [MIDDLE * self.vdd, SHIFT * self.vdd]
        grid = [volts for volts in TUNING_GRID if min(abs(volts - level) for level in held) > 0.04]
        return sorted(grid + held)

    def tuning(self, band, preset, name="oscillator_tuning"):
        """Settled curve of one band over the window, with both held levels among its points, the amplitude
        loop's state at each point, and the varactor load from the charge of each step. Runs side by side in one
        folder need names of their own."""
        points = self.tuning_points()

        def segments_for(scale):
            return ([Segment(band, points[0], 0.0, 2 * VCTRL_HOLD * scale)] +
                    [Segment(band, volts, VCTRL_RAMP, VCTRL_HOLD * scale) for volts in points[1:]])

        segments, readings = self.run_settled(name, segments_for, preset=preset,
                                              states=range(len(points)))
        return Tuning(points, readings, self.vdd, segments, self.rising)

    def frozen_gain(self, band, vctrl, preset):
        """Local gain at vctrl with vbias held at its settled value there."""
        _, readings = self.run_settled(
            "oscillator_frozen", lambda scale: [Segment(band, vctrl - GAIN_STEP, 0.0, FROZEN_START * scale),
                                                Segment(band, vctrl + GAIN_STEP, FROZEN_RAMP, FROZEN_HOLD * scale)],
            preset=preset, frozen=True)
        return (readings[1].frequency - readings[0].frequency) / (2 * GAIN_STEP)


class Tuning:
    """Tuning curve of one band with what its run read at each point."""

    def __init__(self, points, readings, vdd, segments, rising):
        self.volts = list(points)
        self.readings = readings
        self.hz = [reading.frequency for reading in readings]
        self.vdd = vdd
        self.segments = segments
        self.rising = rising

    def at(self, level):
        index = int(np.argmin([abs(volts - level * self.vdd) for volts in self.volts]))
        if abs(self.volts[index] - level * self.vdd) > 1e-9:
            raise BenchError(f"no tuning point at {level} * vdd")
        return self.hz[index]

    def lock_point(self, target):
        return crossing_point(self.volts, self.hz, target)

    def gain(self, vctrl):
        return local_slope(self.volts, self.hz, vctrl)

    def load(self, vctrl):
        """Charge of the step across vctrl over its size; each step's charge is read at the end of its hold."""
        charges = [reading.charge for reading in self.readings]
        steps = np.diff(charges) / np.diff(self.volts)
        middles = 0.5 * (np.array(self.volts[1:]) + np.array(self.volts[:-1]))
        return float(np.interp(vctrl, middles, steps))

    def amplitude_bandwidth(self, vctrl, gain_frozen):
        """Bandwidth of the amplitude loop from the frequency's settling after the vctrl step nearest vctrl.

        With the oscillator's gain the settled gain at DC and the frozen gain above the pole p, a ramp of
        length T from the settled state gathers a phase, over the final frequency, of
        (F - D) / p - D * T / 2, where D is the settled and F the frozen change of frequency.
        """
        index = int(np.clip(np.searchsorted(self.volts, vctrl), 1, len(self.volts) - 1))
        segment = self.segments[index]
        before, after = self.hz[index - 1], self.hz[index]
        settled = after - before
        frozen = gain_frozen * (self.volts[index] - self.volts[index - 1])
        # the last edge of the hold ends the count
        stop = self.rising[self.rising <= segment.start + segment.ramp + segment.hold][-1]
        phase = cycles_between(self.rising, segment.start, stop) - after * (stop - segment.start)
        if abs(frozen - settled) < 0.1 * abs(settled):
            raise BenchError(f"frozen and settled gains differ by {(frozen - settled) / 1e6:.2f} MHz over the step")
        constant = (phase + settled * segment.ramp / 2) / (frozen - settled)
        if not 0 < constant < segment.hold:
            raise BenchError(f"amplitude loop time constant of {constant * 1e9:.1f} ns after the step at "
                             f"{self.volts[index]:.3f} V")
        return 1 / (2 * math.pi * constant)

    def state(self, vctrl):
        """Amplitude loop's settled state at vctrl, linear between points."""
        nodes = self.readings[0].state.keys()
        return {node: float(np.interp(vctrl, self.volts, [reading.state[node] for reading in self.readings]))
                for node in nodes}


@dataclass
class Calibration:
    band: int
    count_mid: int
    count_shift: int
    code: int


def calibration(band_counts, shift_hz):
    """Band search on the counts at vdd/2, then the pump code from the final band's count at 0.7 * vdd.

    When no trial is kept the logic counts the gain in band 1 and sets band 0 as hold falls, and the
    benches run no band 1 at 0.7 * vdd, so they stop there.
    """
    band = search(band_counts)
    if band == 0:
        raise BenchError("no trial band kept: the logic then counts the gain in band 1, which this bench does not run")
    count_shift = count(shift_hz)
    return Calibration(band, band_counts[band], count_shift, pump_code(band_counts[band], count_shift))
