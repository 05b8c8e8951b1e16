"""Loop model from block runs at the corner, and the closed loop on transistors against it.

python3 benches/loop.py model    measures every block and runs the model
python3 benches/loop.py loop     measures what the comparison needs and runs the closed loop on transistors
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks import oscillator  # noqa: E402
from benches.blocks.context import BenchError, Context  # noqa: E402
from measure import edges, ngspice, power, spice  # noqa: E402

REFERENCE_PERIOD = 8e-9
TARGET = 3.0e9
CYCLES = 64
LOCK_CYCLES = 8
# The phase error has settled when the last cycles spread less than this.
SETTLED_SPREAD = 10e-12
START_LAG = 150e-12
PRERUN = 60e-9
# The pre-run must show this many whole divider cycles before the reference takes over.
WHOLE_CYCLES = 3
# The reference takes over this long after a feedback edge, when the PFD has reset and fdiv is low again.
SWITCH_AFTER = 1e-9
# Before the switch the loop run is the pre-run's deck, so its feedback edges must match to within this.
SAME_EDGES = 1e-12
EDGE = 50e-12
MAXSTEP = "6.7p"
# At ss a 50 mV kick overshoots the settled swing by a third, and in the dip that follows the divider's first
# cell skips clock edges. With 35 mV the swing starts within a tenth of its settled size.
KICK = 0.035


def phase_figures(data, vdd, after=0.0):
    """Phase error of each compared edge pair after a time, the first one and the worst of the last cycles, in ps."""
    level = 0.5 * vdd
    ref = edges.crossings(data["time"], data["v(ref)"], level)
    ref = ref[ref > after]
    fdiv = edges.crossings(data["time"], data["v(fdiv)"], level)
    error = edges.phase_error(ref, fdiv)
    if len(error) < len(ref) - 1 or len(error) < LOCK_CYCLES + 1:
        raise ValueError(f"{len(error)} compared edge pairs for {len(ref)} reference edges")
    start = abs(error[0]) * 1e12
    lock = abs(edges.worst(error[-LOCK_CYCLES:])) * 1e12
    return error, start, lock


def settled_spread(error):
    """Spread of the phase error over the last cycles."""
    last = np.asarray(error[-LOCK_CYCLES:], dtype=float)
    if len(last) < LOCK_CYCLES or not np.all(np.isfinite(last)):
        raise ValueError(f"need {LOCK_CYCLES} finite cycles, got {len(last)}")
    return float(np.max(last) - np.min(last))


def step_error(transistors, model):
    """Largest difference of two phase-error responses, in percent of the first error of the transistors."""
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(transistors) < 2 or len(model) < len(transistors):
        raise ValueError(f"{len(model)} model cycles for {len(transistors)} transistor cycles")
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))):
        raise ValueError("NaN or infinite cycle in a response")
    if transistors[0] == 0:
        raise ValueError("no starting step")
    return float(np.max(np.abs(model[:len(transistors)] - transistors)) / abs(transistors[0]) * 100)


class Oscillator:
    """What the loop needs of the oscillator at the corner, from the runs of benches/blocks/oscillator.py.

    The band runs and the tuning run come first, and the frozen run (freeze) may then go beside other blocks' runs.
    """

    def __init__(self, context, neighbours=True):
        self.runs = runs = oscillator.Oscillator(context)
        self.band_hz, readings, band = runs.search_bands(neighbours)
        self.counts = {number: oscillator.count(frequency) for number, frequency in enumerate(self.band_hz)
                       if frequency is not None}
        if oscillator.search(self.counts) != band:
            raise BenchError("the search on the counts picks another band than the runs did")
        self.tuning = runs.tuning(band, readings[band].state)
        self.shift_hz = self.tuning.at(oscillator.SHIFT)
        self.calibration = oscillator.calibration(self.counts, self.shift_hz)
        self.lock_v = self.tuning.lock_point(TARGET)
        self.gain_hz_v = self.tuning.gain(self.lock_v)
        self.state = self.tuning.state(self.lock_v)
        self.load_f = self.tuning.load(self.lock_v)

    def freeze(self):
        self.gain_frozen_hz_v = self.runs.frozen_gain(self.calibration.band, self.lock_v, self.state)
        # from the frequency's settling after a step of the tuning run; the amploop bench measures the loop itself
        self.amplitude_bandwidth_hz = self.tuning.amplitude_bandwidth(self.lock_v, self.gain_frozen_hz_v)

    def log(self, folder):
        lines = [f"band {band:2d} at vdd/2: count {value}" for band, value in sorted(self.counts.items())]
        lines += [f"band {self.calibration.band} at {volts:.3f} V: {hz / 1e9:.5f} GHz"
                  for volts, hz in zip(self.tuning.volts, self.tuning.hz)]
        lines += [f"count at vdd/2 {self.calibration.count_mid}, at 0.7 vdd {self.calibration.count_shift}, "
                  f"pump code {self.calibration.code}",
                  f"lock point {self.lock_v:.4f} V, gain {self.gain_hz_v / 1e6:.1f} MHz/V settled, "
                  f"{self.gain_frozen_hz_v / 1e6:.1f} MHz/V frozen, vctrl load {self.load_f * 1e12:.3f} pF",
                  f"amplitude loop bandwidth {self.amplitude_bandwidth_hz / 1e6:.2f} MHz"]
        (folder / "oscillator.txt").write_text("\n".join(lines) + "\n")


# closed loop on transistors

def bits(value, count):
    return " ".join("hi" if value >> bit & 1 else "lo" for bit in range(count))


def loop_deck(context, name, band, code, vctrl, state, reference, stop):
    settled = "\n".join(f".ic v(xpll.xvco.{node})={value:.6g}" for node, value in state.items())
    vbias = state["vbias"]
    return f"""* closed loop, band {band}, pump code {code}, p = 8
{context.includes("vco", "mmd", "pll")}

* the oscillator on its own supply, the IP's other blocks on vdd, the bench's cells on vbench
Vosc vdd_osc 0 {{vdd}}
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}

* reference
{reference}

* band, p = 8 and the pump code from tie cells, enabled, not held, not shifted
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo
Xpll vdd vdd_osc 0 ref hi lo lo {bits(band, 4)} lo lo lo hi {bits(code, 2)} out_p out_n fdiv late early pll

* output receiver, clock tree root on fdiv, flag inputs on late and early
Cout_p out_p 0 150f
Cout_n out_n 0 150f
Xfdiv_load fdiv_load fdiv vbench 0 sg13g2_buf_2
Xlate_load late_load late vbench 0 sg13g2_inv_1
Xearly_load early_load early vbench 0 sg13g2_inv_1

* filter at the lock point, amplitude loop at its settled point, and a kick
.ic v(xpll.vctrl_cp)={vctrl:.6g} v(xpll.vctrl)={vctrl:.6g} v(xpll.xlf.zero)={vctrl:.6g}
{settled}
* The dividers find no operating point with their clock at mid-rail, so ck and ckb start low.
.ic v(xpll.xvco.g_p)={vbias + KICK:.6g} v(xpll.xvco.g_n)={vbias - KICK:.6g} v(xpll.ck)=0 v(xpll.ckb)=0

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fdiv) v(xpll.vctrl) i(vdd) i(vosc)
tran {MAXSTEP} {stop:.6g} 0 {MAXSTEP}
wrdata {name}.dat v(ref) v(fdiv) v(xpll.vctrl) i(vdd) i(vosc)
echo RUN DONE
.endc
.end
"""


def reference(vdd, rises, switch):
    """The reference pin driven by a kit mux, fdiv until the switch and then a source with 50 ps edges.

    With no switch the mux follows fdiv to the end, and the deck equals the loop run's up to its switch.
    """
    points = [(0.0, 0.0)]
    for rise in rises:
        high = 0.5 * REFERENCE_PERIOD
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    if len(points) == 1:
        points.append((1.0, 0.0))
    select = [(0.0, 0.0), (1.0, 0.0)] if switch is None else [(0.0, 0.0), (switch, 0.0), (switch + EDGE, vdd)]
    pwl = "\n".join("+ " + " ".join(f"{time:.6g} {level:.4g}" for time, level in points[start:start + 8])
                    for start in range(0, len(points), 8))
    select_pwl = " ".join(f"{time:.6g} {level:.4g}" for time, level in select)
    return f"""* fdiv through the mux, so the pump stays nearly idle, then the 125 MHz source after the switch
Vref refsource 0 pwl(
{pwl} )
Vselect selectsource 0 pwl({select_pwl})
Xselect select selectsource vbench 0 sg13g2_buf_1
Xref ref fdiv refsource select vbench 0 sg13g2_mux2_1"""


def reference_edges(context, band, code, vctrl, state):
    """Switch time, reference edges 150 ps ahead of the feedback and the feedback edges up to the switch, from a
    pre-run in which the reference follows fdiv throughout."""
    # The divider's first cycles after start-up are irregular, and at ss they hang on 20 mV of clock swing.
    # The loop run repeats the pre-run exactly up to the switch, so it meets the same edges.
    context.run("prerun", loop_deck(context, "prerun", band, code, vctrl, state,
                                    reference(context.vdd, [], None), PRERUN))
    data = spice.read_wrdata(context.folder / "prerun.dat", names=["v(ref)", "v(fdiv)"])
    fdiv = edges.crossings(data["time"], data["v(fdiv)"], 0.5 * context.vdd)
    ref = edges.crossings(data["time"], data["v(ref)"], 0.5 * context.vdd)
    after = np.searchsorted(ref, fdiv)
    paired = after < len(ref)
    if len(fdiv) < 3 or paired.sum() < 2:
        raise BenchError(f"pre-run gave {len(fdiv)} feedback edges and {len(ref)} reference edges")
    # through the mux's other input, whose delay is nearly the same
    delay = float(np.median(ref[after[paired]] - fdiv[paired]))
    if not 0 < delay < 0.5e-9:
        raise BenchError(f"reference mux delay of {delay * 1e12:.0f} ps in the pre-run")
    whole = np.abs(np.diff(fdiv) - REFERENCE_PERIOD) < 0.5 / TARGET
    settled = [index for index in range(len(whole)) if whole[index:].all()]
    if not settled or len(whole) - settled[0] < WHOLE_CYCLES:
        raise BenchError(f"fdiv runs fewer than {WHOLE_CYCLES} whole cycles at the end of the pre-run: "
                         f"periods {np.round(np.diff(fdiv) * 1e9, 3)} ns")
    start = settled[0]
    switch = fdiv[start] + SWITCH_AFTER
    # The source's 50 ps ramp crosses mid-rail 25 ps after it starts.
    first = fdiv[start + 1] - START_LAG - delay - 0.5 * EDGE
    rises = [first + cycle * REFERENCE_PERIOD for cycle in range(CYCLES + 1)]
    return rises, switch, fdiv[:start + 1]


def edge_times(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)) or not np.all(np.diff(values) > 0):
        raise ValueError("edge times must be finite and increasing")
    return values


def departure(expected, found, until):
    """Largest difference between the feedback edges before a time and those expected there."""
    expected = edge_times(expected)
    found = edge_times(found)
    found = found[found < until]
    if len(expected) == 0 or np.any(expected >= until):
        raise ValueError(f"{len(expected)} expected edges, the last must come before {until * 1e9:.2f} ns")
    if len(found) != len(expected):
        return float("inf")
    return float(np.max(np.abs(found - expected)))


def miscounts(fdiv, after):
    """Time and length of each feedback period after a time that is not a whole reference period."""
    fdiv = edge_times(fdiv)
    fdiv = fdiv[fdiv > after]
    if len(fdiv) < 2:
        raise ValueError(f"{len(fdiv)} feedback edges after {after * 1e9:.2f} ns")
    periods = np.diff(fdiv)
    wrong = np.abs(periods - REFERENCE_PERIOD) >= 0.5 / TARGET
    return [(float(time), float(period)) for time, period in zip(fdiv[:-1][wrong], periods[wrong])]


def whole_cycles(data, vdd, after):
    """Phase error at each reference edge after a time, from the nearest feedback edge."""
    ref = edges.crossings(data["time"], data["v(ref)"], 0.5 * vdd)
    fdiv = edges.crossings(data["time"], data["v(fdiv)"], 0.5 * vdd)
    ref = ref[ref > after]
    if len(ref) < LOCK_CYCLES + 1 or len(fdiv) == 0:
        raise ValueError(f"{len(ref)} reference edges and {len(fdiv)} feedback edges after {after * 1e9:.2f} ns")
    nearest = fdiv[np.argmin(np.abs(fdiv[None, :] - ref[:, None]), axis=1)]
    error = nearest - ref
    if np.any(np.abs(error) > 0.5 * REFERENCE_PERIOD):
        raise ValueError("a reference edge has no feedback edge within half a period")
    return error


def closed_loop(context, band, code, vctrl, state, start):
    """Phase errors of every edge pair after the switch, the start and lock figures and the supply power, from
    the pre-run's reference edges, switch and feedback edges."""
    rises, switch, before = start
    stop = rises[-1] + 0.5e-9
    context.run("loop", loop_deck(context, "loop", band, code, vctrl, state,
                                  reference(context.vdd, rises, switch), stop))
    data = spice.read_wrdata(context.folder / "loop.dat",
                             names=["v(ref)", "v(fdiv)", "v(xpll.vctrl)", "i(vdd)", "i(vosc)"])
    fdiv = edges.crossings(data["time"], data["v(fdiv)"], 0.5 * context.vdd)
    moved = departure(before, fdiv, switch)
    if moved > SAME_EDGES:
        raise BenchError(f"before the switch at {switch * 1e9:.2f} ns the loop run's feedback edges differ from "
                         f"the pre-run's by {moved * 1e12:.1f} ps")
    wrong = miscounts(fdiv, switch)
    if wrong:
        listed = ", ".join(f"{period * 1e9:.2f} ns at {time * 1e9:.1f} ns" for time, period in wrong[:6])
        raise BenchError(f"the divider miscounts in the closed loop, {len(wrong)} periods off 8 ns: {listed}")
    error, start, lock = phase_figures(data, context.vdd, switch)
    compared = whole_cycles(data, context.vdd, switch)
    spread = settled_spread(error)
    if spread > SETTLED_SPREAD:
        raise BenchError(f"phase error still spreads {spread * 1e12:.1f} ps over the last {LOCK_CYCLES} cycles")
    ref = edges.crossings(data["time"], data["v(ref)"], 0.5 * context.vdd)
    window = ref[-1 - LOCK_CYCLES], ref[-1]
    supply = sum(power.average_power(data["time"], -data[current], context.vdd, *window)
                 for current in ("i(vdd)", "i(vosc)"))
    at_start = float(np.interp(rises[0], data["time"], data["v(xpll.vctrl)"]))
    (context.folder / "loop.txt").write_text(
        f"switch at {switch * 1e9:.3f} ns after {len(before)} feedback edges of the pre-run\n"
        f"vctrl {at_start:.4f} V at the first reference edge, preset {vctrl:.4f} V\n")
    return compared, start, lock, supply


# model

def parameters(context, osc, pump_figures, filter_values, noise_figures):
    from model.parameters import Corner, Oscillator as OscillatorParameters, Pump
    offset_hz, dbc_hz, reference_dbc_hz, divider_dbc_hz = noise_figures
    return Corner(
        name=context.corner, vdd=context.vdd, temp=context.temp,
        oscillator=OscillatorParameters(
            band_hz=list(osc.band_hz), band=osc.calibration.band, tuning_v=list(osc.tuning.volts),
            tuning_hz=list(osc.tuning.hz), shift_hz=osc.shift_hz, gain_frozen_hz_v=osc.gain_frozen_hz_v,
            amplitude_bandwidth_hz=osc.amplitude_bandwidth_hz, noise_offset_hz=offset_hz,
            noise_dbc_hz=dbc_hz, vctrl_load_f=osc.load_f),
        pump=Pump(**pump_figures), filter=filter_values,
        reference_noise_dbc_hz=reference_dbc_hz, divider_noise_dbc_hz=divider_dbc_hz)


def pump_figures(context, osc, with_noise):
    from benches.blocks import pump
    code = osc.calibration.code
    up, down = pump.currents(context, osc.lock_v)
    figures = {"up_a": list(up), "down_a": list(down), "on_time_s": pump.on_time(context),
               "offset_s": pump.static_offset(context, osc.lock_v, code)}
    if with_noise:
        figures["noise_a2_hz"], figures["flicker_corner_hz"] = pump.noise(context, osc.lock_v, code)
    else:
        figures["noise_a2_hz"] = figures["flicker_corner_hz"] = None
    return figures, pump.filter_values(context)


def run_model(context):
    from benches.blocks import noise
    from model import parameters as model_parameters
    from model import run as model_run
    osc = Oscillator(context)
    # the runs at the lock point share no circuit state
    with ThreadPoolExecutor(4) as pool:
        frozen = pool.submit(osc.freeze)
        pumped = pool.submit(pump_figures, context, osc, True)
        noisy = pool.submit(noise.oscillator, context, osc.calibration.band, osc.lock_v)
        floors = pool.submit(lambda: (noise.reference_floor(context), noise.divider_floor(context)))
    frozen.result()
    osc.log(context.folder)
    pump, filter_values = pumped.result()
    offset_hz, dbc_hz = noisy.result()
    noise_figures = list(offset_hz), list(dbc_hz), *floors.result()
    corner = parameters(context, osc, pump, filter_values, noise_figures)
    model_parameters.save(corner, context.folder / "parameters.json")
    figures = model_run.figures(corner)
    return [(name, f"{figures[name]:.4g}") for name in
            ("lock_time_us", "bandwidth_mhz", "peaking_db", "jitter_ps", "peak_reduction_db")] + [
        ("band", osc.calibration.band), ("pump_code", osc.calibration.code),
        ("kvco_mhz_v", f"{osc.gain_hz_v / 1e6:.1f}"), ("sim_minutes", f"{context.minutes:.1f}")]


def run_loop(context):
    from model import parameters as model_parameters
    from model import run as model_run
    # the step response runs in the chosen band alone, so the band's neighbours are left out
    osc = Oscillator(context, neighbours=False)
    band, code = osc.calibration.band, osc.calibration.code
    with ThreadPoolExecutor(3) as pool:
        frozen = pool.submit(osc.freeze)
        pumped = pool.submit(pump_figures, context, osc, False)
        prerun = pool.submit(reference_edges, context, band, code, osc.lock_v, osc.state)
    frozen.result()
    osc.log(context.folder)
    pump, filter_values = pumped.result()
    # The comparison needs no noise, so this bench measures none.
    corner = parameters(context, osc, pump, filter_values, ([], [], None, None))
    model_parameters.save(corner, context.folder / "parameters.json")
    error, start, lock, supply = closed_loop(context, band, code, osc.lock_v, osc.state, prerun.result())
    # the model starts from the same preset and the same first error
    model = model_run.step_response(corner, phase_step_s=float(error[0]), cycles=len(error), vctrl=osc.lock_v,
                                    band=band, code=code)
    with open(context.folder / "step.csv", "w") as table:
        table.write("cycle,transistors_ps,model_ps\n")
        for cycle, (measured, modelled) in enumerate(zip(error, model)):
            table.write(f"{cycle},{measured * 1e12:.3f},{modelled * 1e12:.3f}\n")
    return [("start_error_ps", f"{start:.1f}"), ("lock_error_ps", f"{lock:.1f}"),
            ("power_mw", f"{supply * 1e3:.2f}"), ("step_error_pct", f"{step_error(error, model):.1f}"),
            ("sim_minutes", f"{context.minutes:.1f}")]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        print("usage: loop.py model|loop", file=sys.stderr)
        return 2
    mode = sys.argv[1]
    try:
        context = Context()
        figures = run_model(context) if mode == "model" else run_loop(context)
    except (BenchError, ValueError, TypeError, OSError, KeyError, ImportError, RuntimeError,
            ngspice.SimulationError) as problem:
        print(f"{mode} bench: {problem}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
