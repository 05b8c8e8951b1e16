"""Loop model from block runs at the corner, and the closed loop against it.

python3 benches/loop.py model    measures every block and runs the model
python3 benches/loop.py loop     measures what the comparison needs and runs the closed loop

The closed loop runs twice from the lock point of the band's curve as the model reads it, with the feedback 150 ps
late, in the two-run form that the specification allows where the whole loop on transistors would take over 30
minutes a corner.

| Run | Blocks | Cycles | Figures |
|---|---|---|---|
| settle | PFD, pump, filter and bias on transistors; oscillator and divider as the model has them | 128 | lock_error_ps, settle_step_error_pct |
| loop | every block on transistors | 10 | start_offset_mhz, start_error_ps, correction_ps, power_mw, step_error_pct |

The transistor run holds C1 and C2 at the lock point until the reference takes over, and fails the bench when
the oscillator has not settled by then or the divider counts a period other than 24 oscillator cycles.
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
RATIO = 24
# The whole loop on transistors costs about 38 CPU minutes for 64 cycles at tt. The settling run's 128 cycles are
# about one time constant of the filter's zero, R1 C1.
SETTLING_CYCLES = 128
TRANSISTOR_CYCLES = 10
SETTLE_FIRST = 2e-9
LOCK_CYCLES = 8
# The settling run has settled when its last cycles spread less than this.
SETTLED_SPREAD = 2e-12
START_LAG = 150e-12
# The amplitude loop rings for some 50 ns after the kick at ff. The reference takes over after the pre-run's last
# feedback edge but one, near 70 ns.
PRERUN = 80e-9
# The pre-run must show this many whole divider cycles before the reference takes over, and the oscillator's
# frequency over each of them within START_SPREAD of the others.
WHOLE_CYCLES = 3
START_SPREAD = 0.2e6
# The reference takes over this long after a feedback edge, when the PFD has reset and fdiv is low again.
SWITCH_AFTER = 1e-9
# Before the switch the loop run is the pre-run's deck, so its feedback edges must match to within this.
SAME_EDGES = 1e-12
EDGE = 50e-12
MAXSTEP = "6.7p"
# No 3 GHz waveform in the settling run, but the PFD's flip-flops need fdiv's edge resolved. At 100 ps the phase
# error wandered by 2 to 5 ps at ss and ff.
SETTLE_MAXSTEP = "20p"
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


def hold(vdd, vctrl, release):
    """Ideal switches that hold C1 and C2 at vctrl from just after the operating point until the release, or to
    the end with none."""
    # The operating point needs gmin and source stepping, and with the switches closed in it ngspice met a
    # singular matrix at ss.
    control = f"pwl(0 0 {EDGE:.6g} {vdd:.6g}" + ("" if release is None else
                                                f" {release:.6g} {vdd:.6g} {release + EDGE:.6g} 0") + ")"
    return f"""* filter held at the lock point while the oscillator starts, released as the reference takes over
* The varactors take charge as the swing builds from the kick, and the pump takes some each cycle while the
* reference follows fdiv through the mux. The hold gives both in place of C1 and C2. vctrl follows through R3
* and keeps the ripple that the varactors put on it, which moves the frequency by 0.1 to 0.2 MHz.
Vhold held 0 {vctrl:.6g}
Vrelease release 0 {control}
Shold_zero xpll.xlf.zero held release 0 hold
Shold_cp xpll.vctrl_cp held release 0 hold
.model hold sw vt={0.5 * vdd:.6g} vh=0 ron=1 roff=1e15"""


def loop_deck(context, name, band, code, vctrl, state, reference, stop, release=None):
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
* the integrator frozen at its centre tap, the fine counter off
Xpll vdd vdd_osc 0 ref hi lo lo {bits(band, 4)} lo lo lo hi {bits(code, 2)} out_p out_n fdiv late early
+ hi lo lo lo hi lo fine0 fine1 fine2 fine3 pll

* output receiver, clock tree root on fdiv, flag inputs on late and early
Cout_p out_p 0 150f
Cout_n out_n 0 150f
Xfdiv_load fdiv_load fdiv vbench 0 sg13g2_buf_2
Xlate_load late_load late vbench 0 sg13g2_inv_1
Xearly_load early_load early vbench 0 sg13g2_inv_1
Xfine_load0 fine_load0 fine0 vbench 0 sg13g2_inv_1
Xfine_load1 fine_load1 fine1 vbench 0 sg13g2_inv_1
Xfine_load2 fine_load2 fine2 vbench 0 sg13g2_inv_1
Xfine_load3 fine_load3 fine3 vbench 0 sg13g2_inv_1

{hold(context.vdd, vctrl, release)}

* filter at the lock point, amplitude loop at its settled point, and a kick
.ic v(xpll.vctrl_cp)={vctrl:.6g} v(xpll.vctrl)={vctrl:.6g} v(xpll.xlf.zero)={vctrl:.6g}
.ic v(xpll.vtrack)={0.5 * context.vdd:.6g}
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


def settled_curve(tuning, points=25):
    """The band's settled tuning curve as PWL pairs (V, GHz), sampled from the model's curve."""
    grid = np.linspace(tuning.low, tuning.high, points)
    return ", ".join(f"{volts:.6g},{tuning.frequency(volts) / 1e9:.8g}" for volts in grid)


def settle_deck(context, corner, band, code, stop):
    """PFD, pump, filter and bias on transistors, the oscillator and the divider by 24 as the model has them.

    The oscillator follows the band's settled curve through the amplitude loop's pole, with the frozen gain
    above it, and loads vctrl with the varactors' charge. Its phase is kept as cycles slipped against 3 GHz,
    and the divider turns that into fdiv with 50 ps edges and no delay of its own. The run starts at the
    curve's lock point with the feedback START_LAG after the reference.
    """
    from model.oscillator import Tuning
    tuning = Tuning(corner.oscillator, band)
    vctrl = tuning.vctrl(TARGET)
    pole = corner.oscillator.amplitude_bandwidth_hz
    frozen = corner.oscillator.gain_frozen_hz_v
    # fdiv rises where the reference phase plus the slipped cycles over 24 is a whole number
    phase = (SETTLE_FIRST + START_LAG) / REFERENCE_PERIOD
    sharp = 2 / (EDGE * 2 * np.pi / REFERENCE_PERIOD)
    icp0, icp1 = bits(code, 2).split()
    return f"""* loop settling, band {band}, pump code {code}, oscillator and divider as the model has them
{context.includes()}

Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Vref ref 0 pulse(0 {{vdd}} {SETTLE_FIRST - 0.5 * EDGE:.6g} {EDGE:.3g} {EDGE:.3g} {0.5 * REFERENCE_PERIOD - EDGE:.6g} {REFERENCE_PERIOD:.6g})
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo

* the blocks of pll that stay transistors, enabled, not held, not shifted
Xbias vdd 0 hi ib_cp ib_amp ib_cml ib_track bias_cgm
Xpfd vdd 0 ref fdiv lo up upb dn dnb late early pfd
Xcp vdd 0 up upb dn dnb vctrl_cp hi ib_cp {icp0} {icp1} cp
Xlf vdd 0 vctrl_cp vctrl lo lo vmid lf
XMamp ib_amp ib_amp 0 0 sg13_lv_nmos w=1u l=2u ng=1
XMtrack ib_track ib_track 0 0 sg13_lv_nmos w=1u l=2u ng=1
XMcml ib_cml ib_cml 0 0 sg13_lv_nmos w=1u l=2u ng=1

* oscillator, {frozen / 1e6:.1f} MHz/V frozen, amplitude loop pole {pole / 1e6:.2f} MHz
Cvaractor vctrl 0 {corner.oscillator.vctrl_load_f:.6g}
Bcopy vcopy 0 v = v(vctrl)
Rpole vcopy vpole 1k
Cpole vpole 0 {1 / (2 * np.pi * 1e3 * pole):.6g}
Bfrequency frequency 0 v = pwl(v(vpole), {settled_curve(tuning)})
+ + {frozen / 1e9:.6g}*(v(vctrl) - v(vpole))
Bslip 0 slip i = v(frequency) - {TARGET / 1e9:.6g}
Cslip slip 0 1n
Rslip slip 0 1e15

* divider by {RATIO}, clock tree root, flag inputs
Bfdiv fdiv 0 v = 0.5*{{vdd}}*(1 + tanh({sharp:.5g}*sin(2*pi*(time/{REFERENCE_PERIOD:.6g} + v(slip)/{RATIO} - {phase:.6g}))))
Xfdiv_load fdiv_load fdiv vbench 0 sg13g2_buf_2
Xlate_load late_load late vbench 0 sg13g2_inv_1
Xearly_load early_load early vbench 0 sg13g2_inv_1

.ic v(vctrl_cp)={vctrl:.6g} v(vctrl)={vctrl:.6g} v(xlf.zero)={vctrl:.6g} v(vpole)={vctrl:.6g} v(slip)=0

.options method=trap
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(ref) v(fdiv) v(vctrl)
tran 10p {stop:.6g} 0 {SETTLE_MAXSTEP}
wrdata settle.dat v(ref) v(fdiv) v(vctrl)
echo RUN DONE
.endc
.end
"""


def settling(context, corner, band, code):
    """Phase error at every reference edge of the settling run, its first one and the worst of the last cycles."""
    stop = SETTLE_FIRST + SETTLING_CYCLES * REFERENCE_PERIOD + 1e-9
    context.run("settle", settle_deck(context, corner, band, code, stop))
    data = spice.read_wrdata(context.folder / "settle.dat", names=["v(ref)", "v(fdiv)", "v(vctrl)"])
    error, start, lock = phase_figures(data, context.vdd)
    spread = settled_spread(error)
    if spread > SETTLED_SPREAD:
        raise BenchError(f"settling run: phase error still spreads {spread * 1e12:.1f} ps over the last "
                         f"{LOCK_CYCLES} cycles")
    return error, start, lock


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
    return f"""* fdiv through the mux while the filter is held, then the 125 MHz source after the switch
Vref refsource 0 pwl(
{pwl} )
Vselect selectsource 0 pwl({select_pwl})
Xselect select selectsource vbench 0 sg13g2_buf_1
Xref ref fdiv refsource select vbench 0 sg13g2_mux2_1"""


def offsets(fdiv):
    """Oscillator frequency over each divider period less the target, from the feedback edges."""
    fdiv = edge_times(fdiv)
    if len(fdiv) < 2:
        raise ValueError(f"{len(fdiv)} feedback edges")
    return RATIO / np.diff(fdiv) - TARGET


def start_offset(fdiv, until):
    """Oscillator frequency less the target over the last whole divider cycles before a time."""
    fdiv = edge_times(fdiv)
    fdiv = fdiv[fdiv < until][-1 - WHOLE_CYCLES:]
    if len(fdiv) < WHOLE_CYCLES + 1:
        raise ValueError(f"{len(fdiv)} feedback edges before {until * 1e9:.2f} ns")
    if np.any(np.abs(np.diff(fdiv) - REFERENCE_PERIOD) >= 0.5 / TARGET):
        raise ValueError(f"a divider period before {until * 1e9:.2f} ns is not {RATIO} oscillator cycles")
    return float(RATIO * WHOLE_CYCLES / (fdiv[-1] - fdiv[0]) - TARGET)


def reference_edges(context, band, code, vctrl, state):
    """Switch time, reference edges 150 ps ahead of the feedback and the feedback edges up to the switch, from a
    pre-run in which the filter is held and the reference follows fdiv throughout."""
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
    # the last feedback edge but one, so that the pre-run shows where the next one falls
    start = len(fdiv) - 2
    whole = np.abs(np.diff(fdiv) - REFERENCE_PERIOD) < 0.5 / TARGET
    if start < WHOLE_CYCLES or not whole[start - WHOLE_CYCLES:].all():
        raise BenchError(f"fdiv runs fewer than {WHOLE_CYCLES + 1} whole cycles at the end of the pre-run: "
                         f"periods {np.round(np.diff(fdiv) * 1e9, 3)} ns")
    last = offsets(fdiv[start - WHOLE_CYCLES:start + 1])
    if np.ptp(last) > START_SPREAD:
        raise BenchError(f"the oscillator has not settled by the end of the pre-run: "
                         f"{np.round(last / 1e6, 2)} MHz off {TARGET / 1e9:.1f} GHz over its last whole cycles")
    switch = fdiv[start] + SWITCH_AFTER
    # The source's 50 ps ramp crosses mid-rail 25 ps after it starts.
    first = fdiv[start + 1] - START_LAG - delay - 0.5 * EDGE
    rises = [first + cycle * REFERENCE_PERIOD for cycle in range(TRANSISTOR_CYCLES + 1)]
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


def correction(error):
    """How far the phase error has come back toward zero from its first cycle to its last, positive the right way."""
    error = np.asarray(error, dtype=float)
    if len(error) < 2 or not np.all(np.isfinite(error)):
        raise ValueError(f"need two or more finite cycles, got {len(error)}")
    if error[0] == 0:
        raise ValueError("no starting error")
    return float((error[0] - error[-1]) * np.sign(error[0]))


def closed_loop(context, band, code, vctrl, state, start):
    """Phase error at each reference edge after the switch, the first one, the correction over the run and the
    supply power, from the pre-run's reference edges, switch and feedback edges."""
    rises, switch, before = start
    stop = rises[-1] + 0.5e-9
    context.run("loop", loop_deck(context, "loop", band, code, vctrl, state,
                                  reference(context.vdd, rises, switch), stop, release=switch))
    data = spice.read_wrdata(context.folder / "loop.dat",
                             names=["v(ref)", "v(fdiv)", "v(xpll.vctrl)", "i(vdd)", "i(vosc)"])
    fdiv = edges.crossings(data["time"], data["v(fdiv)"], 0.5 * context.vdd)
    moved = departure(before, fdiv, switch)
    if moved > SAME_EDGES:
        raise BenchError(f"before the switch at {switch * 1e9:.2f} ns the loop run's feedback edges differ from "
                         f"the pre-run's by {moved * 1e12:.1f} ps")
    offset = start_offset(fdiv, switch)
    wrong = miscounts(fdiv, switch)
    if wrong:
        listed = ", ".join(f"{period * 1e9:.2f} ns at {time * 1e9:.1f} ns" for time, period in wrong[:6])
        raise BenchError(f"the divider miscounts in the closed loop, {len(wrong)} periods off 8 ns: {listed}")
    _, start, _ = phase_figures(data, context.vdd, switch)
    compared = whole_cycles(data, context.vdd, switch)
    ref = edges.crossings(data["time"], data["v(ref)"], 0.5 * context.vdd)
    window = ref[-1 - LOCK_CYCLES], ref[-1]
    supply = sum(power.average_power(data["time"], -data[current], context.vdd, *window)
                 for current in ("i(vdd)", "i(vosc)"))
    at_start = float(np.interp(rises[0], data["time"], data["v(xpll.vctrl)"]))
    (context.folder / "loop.txt").write_text(
        f"switch at {switch * 1e9:.3f} ns after {len(before)} feedback edges of the pre-run\n"
        f"oscillator {offset / 1e6:+.3f} MHz off {TARGET / 1e9:.1f} GHz over the {WHOLE_CYCLES} divider cycles "
        f"before it\n"
        f"vctrl {at_start:.4f} V at the first reference edge, preset {vctrl:.4f} V\n")
    return compared, start, correction(compared), supply, offset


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
    report = model_run.report(corner)
    chosen = report["calibration"]
    if (chosen.band, chosen.code) != (osc.calibration.band, osc.calibration.code):
        raise BenchError(f"the model calibrates to band {chosen.band}, pump code {chosen.code}, on the counts that "
                         f"gave band {osc.calibration.band}, pump code {osc.calibration.code}")
    figures = report["figures"]
    return [(name, f"{figures[name]:.4g}") for name in
            ("lock_time_us", "bandwidth_mhz", "peaking_db", "jitter_ps", "peak_reduction_db")] + [
        ("reach_margin_mhz", f"{report['reach_margin_mhz']:.4g}"),
        ("band", osc.calibration.band), ("pump_code", osc.calibration.code),
        ("kvco_mhz_v", f"{osc.gain_hz_v / 1e6:.1f}"), ("sim_minutes", f"{context.minutes:.1f}")]


def curve_lock_point(osc):
    """vctrl where the band's curve, read as the model reads it, reaches the target."""
    from model.oscillator import Tuning
    from model.parameters import Oscillator as OscillatorParameters
    curve = OscillatorParameters(
        band_hz=list(osc.band_hz), band=osc.calibration.band, tuning_v=list(osc.tuning.volts),
        tuning_hz=list(osc.tuning.hz), shift_hz=osc.shift_hz, gain_frozen_hz_v=None, amplitude_bandwidth_hz=None,
        noise_offset_hz=[], noise_dbc_hz=[], vctrl_load_f=osc.load_f)
    return Tuning(curve, osc.calibration.band).vctrl(TARGET)


def run_loop(context):
    from model import parameters as model_parameters
    from model import run as model_run
    # the step response runs in the chosen band alone, so the band's neighbours are left out
    osc = Oscillator(context, neighbours=False)
    band, code = osc.calibration.band, osc.calibration.code
    # Both runs start where the model's curve reaches the target, which straight lines between the tuning points
    # miss by up to 1 MHz.
    preset = curve_lock_point(osc)
    with ThreadPoolExecutor(3) as pool:
        frozen = pool.submit(osc.freeze)
        pumped = pool.submit(pump_figures, context, osc, False)
        prerun = pool.submit(reference_edges, context, band, code, preset, osc.tuning.state(preset))
    frozen.result()
    osc.log(context.folder)
    pump, filter_values = pumped.result()
    # The comparison needs no noise, so this bench measures none.
    corner = parameters(context, osc, pump, filter_values, ([], [], None, None))
    model_parameters.save(corner, context.folder / "parameters.json")
    with ThreadPoolExecutor(2) as pool:
        settled = pool.submit(settling, context, corner, band, code)
        transistors = pool.submit(closed_loop, context, band, code, preset, osc.tuning.state(preset),
                                  prerun.result())
    settle_error, _, lock = settled.result()
    error, start, moved, supply, offset = transistors.result()
    # the model starts as each run does, at the curve's lock point with the amplitude loop settled
    model = model_run.step_response(corner, phase_step_s=float(error[0]), cycles=len(error), vctrl=preset,
                                    band=band, code=code)
    model_settle = model_run.step_response(corner, phase_step_s=float(settle_error[0]), cycles=len(settle_error),
                                           band=band, code=code)
    with open(context.folder / "step.csv", "w") as table:
        table.write("cycle,transistors_ps,model_ps,settling_ps,model_settling_ps\n")
        for cycle in range(len(settle_error)):
            columns = [f"{error[cycle] * 1e12:.3f}", f"{model[cycle] * 1e12:.3f}"] if cycle < len(error) else ["", ""]
            columns += [f"{settle_error[cycle] * 1e12:.3f}", f"{model_settle[cycle] * 1e12:.3f}"]
            table.write(f"{cycle},{','.join(columns)}\n")
    return [("start_offset_mhz", f"{offset / 1e6:.2f}"), ("start_error_ps", f"{start:.1f}"),
            ("lock_error_ps", f"{lock:.1f}"),
            ("power_mw", f"{supply * 1e3:.2f}"), ("step_error_pct", f"{step_error(error, model):.1f}"),
            ("settle_step_error_pct", f"{step_error(settle_error, model_settle):.1f}"),
            ("correction_ps", f"{moved * 1e12:.1f}"), ("sim_minutes", f"{context.minutes:.1f}")]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        print("usage: loop.py model|loop", file=sys.stderr)
        return 2
    mode = sys.argv[1]
    # the longest chain of runs of the sign-off
    ngspice.QUEUE_CLASS = 0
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
