"""The fine counter on div2's output at a 3.6 GHz input, sampled by kit flip-flops on a clock that
bears no relation to the input, counting sampled states that are no Johnson state or that disagree with the div2
edges counted from the waveform."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks.context import BenchError, Context  # noqa: E402
from measure import edges, power, spice  # noqa: E402

F_IN = 3.6e9
# 50 steps an input cycle
MAX_STEP = 1 / F_IN / 50
EN_RISE = 4e-9
# the counter leaves any of the other eight states within five edges
FIRST_SAMPLE = EN_RISE + 5e-9
# 6.618 div2 periods, a golden-ratio fraction, so that successive samples spread over every phase of the count.
# The sampling clock near 272 MHz takes the 40 samples in under half the time of 125 MHz, and its step of about
# 6.6 counts lies far from 4, where counting down would look like counting up.
REFERENCE_PERIOD = (6 + (np.sqrt(5) - 1) / 2) * 2 / F_IN
SAMPLES = 40
# the span after en falls that must show no output change, and whose supply current is the disabled power
HOLD_SETTLE = 1e-9
HOLD_SPAN = 10e-9
# A sample may show either state when the output change lies within the kit flip-flop's setup before it or its hold
# after it: 0.19 ns and under 0 ns in the slow Liberty at steep edges, rounded up.
SETUP = 0.2e-9
HOLD = 0.05e-9
# flip-flop outputs are read this far into each reference period, long after their clock-to-output delay
READ_AT = 0.75
# the eight states of q0..q3 in counting order, one bit changing a step
JOHNSON = ((0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1),
           (0, 0, 0, 1))
VECTORS = ("fin", "q", "en", "refck", "q0", "q1", "q2", "q3", "f0", "f1", "f2", "f3", "ifc")


def timeline():
    """Sampling edges, the time en falls and the end of the run."""
    first_edge = FIRST_SAMPLE
    en_fall = first_edge + (SAMPLES - 0.5) * REFERENCE_PERIOD
    stop = en_fall + HOLD_SETTLE + HOLD_SPAN + 0.2e-9
    return first_edge, en_fall, stop


def deck(context):
    period = 1 / F_IN
    first_edge, en_fall, stop = timeline()
    # the buffers put the source's edge about 60 ps late at the flip-flops, which is of no account here
    return f"""* fine counter on div2 at a 3.6 GHz input
{context.includes()}

Vdd vdd 0 {{vdd}}
Vfc vdd_fc 0 {{vdd}}
Xhi hi vdd 0 sg13g2_tiehi

* input clock through a kit buffer, as the MMD bench drives its divider
Vclock clock 0 pulse(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})
xclock fin clock vdd 0 sg13g2_buf_4
* wire
Cwfin fin 0 10f

xdiv2 vdd 0 fin q qb div2
xout vdd 0 q qb out_p out_n ib_cml cml_buf
Xbias vdd 0 hi ib_cp ib_amp ib_cml ib_track bias_cgm
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMamp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMtrack ib_track ib_track 0 0 sg13_lv_nmos w=2u l=1u ng=1

* enable from a kit cell, as the logic's flip-flop drives it
Ven enable 0 pwl(0 0 {EN_RISE:.4e} 0 {EN_RISE + 50e-12:.4e} {{vdd}} {en_fall:.4e} {{vdd}} {en_fall + 50e-12:.4e} 0)
xen en enable vdd 0 sg13g2_buf_1
* wire
Cwen en 0 5f
xfc vdd_fc 0 en q q0 q1 q2 q3 fcount

* the logic's flip-flops on a clock unrelated to the input
Vref reference 0 pulse(0 {{vdd}} {first_edge - 60e-12:.4e} 20p 20p {REFERENCE_PERIOD / 2 - 20e-12:.4e}
+ {REFERENCE_PERIOD:.4e})
xref refck reference vdd 0 sg13g2_buf_1
* wire
Cwref refck 0 5f
xs0 f0 f0n refck q0 hi vdd 0 sg13g2_dfrbp_1
xs1 f1 f1n refck q1 hi vdd 0 sg13g2_dfrbp_1
xs2 f2 f2n refck q2 hi vdd 0 sg13g2_dfrbp_1
xs3 f3 f3n refck q3 hi vdd 0 sg13g2_dfrbp_1

* The TSPC cells have no DC solution of their own, so the run starts from uic.
.ic v(vdd)={{vdd}} v(vdd_fc)={{vdd}} v(hi)={{vdd}}

.options method=trap
.control
set num_threads=1
set wr_singlescale
tran {MAX_STEP:.4g} {stop:.4e} 0 {MAX_STEP:.4g} uic
let ifc = -i(vfc)
wrdata fcount.dat v(fin) v(q) v(en) v(refck) v(q0) v(q1) v(q2) v(q3) v(f0) v(f1) v(f2) v(f3) ifc
echo RUN DONE
.endc
.end
"""


def states(time, bits, reads, vdd):
    """Index of each sampled state in JOHNSON, or None for no Johnson state or a bit between logic levels."""
    time = np.asarray(time, dtype=float)
    bits = [np.asarray(wave, dtype=float) for wave in bits]
    if len(bits) != 4:
        raise ValueError(f"{len(bits)} flip-flop outputs, not four")
    if time.ndim != 1 or any(wave.shape != time.shape for wave in bits):
        raise ValueError("each flip-flop output needs one value a time point")
    if not (np.all(np.isfinite(time)) and all(np.all(np.isfinite(wave)) for wave in bits)):
        raise ValueError("a flip-flop output or the time is not finite")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time does not increase")
    if len(reads) and (min(reads) < time[0] or max(reads) > time[-1]):
        raise ValueError("a read time lies outside the run")
    found = []
    for at in reads:
        state = []
        for wave in bits:
            v = float(np.interp(at, time, wave))
            state.append(None if 0.2 * vdd < v < 0.8 * vdd else int(v > vdd / 2))
        found.append(JOHNSON.index(tuple(state)) if tuple(state) in JOHNSON else None)
    return found


def wrong_states(indices, samples, rising, changes, setup=SETUP, hold=HOLD):
    """Samples that are no Johnson state, or whose step from the sample before disagrees with the div2 edges
    between them.

    The state may be the one before the last div2 edge until the output change after that edge is more than setup
    before the sample, and the one after it from hold before that change on. Each sample allows a set of offsets
    between its state and the edges before it, and the offsets that every sample since the last wrong step allows
    are kept; a sample that allows none of them is a wrong step, and the count starts again from it."""
    samples = np.asarray(samples, dtype=float)
    rising = np.asarray(rising, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if samples.ndim != 1 or rising.ndim != 1 or changes.ndim != 1:
        raise ValueError("sample times, edges and output changes must be 1-D")
    if len(indices) != len(samples):
        raise ValueError(f"{len(indices)} states for {len(samples)} samples")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(rising)) and np.all(np.isfinite(changes))):
        raise ValueError("NaN or infinite time")
    if not (np.all(np.diff(samples) > 0) and np.all(np.diff(rising) > 0) and np.all(np.diff(changes) >= 0)):
        raise ValueError("sample times, edges and output changes must ascend")
    if len(samples) == 0 or len(rising) == 0 or rising[0] >= samples[0]:
        raise ValueError("no div2 edge before the first sample")
    if not (setup >= 0 and hold >= 0):
        raise ValueError("setup and hold must not be negative")
    wrong = 0
    kept = None
    for index, at in zip(indices, samples):
        if index is None:
            wrong += 1
            continue
        if index not in range(len(JOHNSON)):
            raise ValueError(f"state {index} is not an index of the eight")
        count = int(np.searchsorted(rising, at))
        following = changes[changes > rising[count - 1]]
        allowed = set()
        if len(following) and following[0] < at + hold:
            allowed.add((index - count) % len(JOHNSON))
        if not len(following) or following[0] > at - setup:
            allowed.add((index - count + 1) % len(JOHNSON))
        if kept is not None and not kept & allowed:
            wrong += 1
            kept = allowed
        else:
            kept = allowed if kept is None else kept & allowed
    return wrong


def latency(rising, changes):
    """Longest time from a div2 edge to the output change that follows it, for the changes after the first edge."""
    rising = np.asarray(rising, dtype=float)
    changes = np.asarray(changes, dtype=float)
    changes = changes[changes > rising[0]]
    if len(changes) == 0:
        raise ValueError("no output change after the first div2 edge")
    before = rising[np.searchsorted(rising, changes) - 1]
    return float(np.max(changes - before))


def measure(context):
    vdd = context.vdd
    first_edge, en_fall, stop = timeline()
    context.run("fcount", deck(context))
    wave = spice.read_wrdata(context.folder / "fcount.dat", names=list(VECTORS))
    time = wave["time"]

    samples = edges.crossings(time, wave["refck"], vdd / 2, "rise")
    samples = samples[(samples > FIRST_SAMPLE - REFERENCE_PERIOD / 2) & (samples < en_fall)]
    if len(samples) != SAMPLES:
        raise ValueError(f"{len(samples)} sampling edges, not {SAMPLES}")
    rising = edges.crossings(time, wave["q"], vdd / 2, "rise")
    indices = states(time, [wave[f"f{bit}"] for bit in range(4)], samples + READ_AT * REFERENCE_PERIOD, vdd)
    changes = np.sort(np.concatenate([edges.crossings(time, wave[f"q{bit}"], vdd / 2, "both") for bit in range(4)]))
    wrong = wrong_states(indices, samples, rising, changes)

    counting = rising[(rising > FIRST_SAMPLE) & (rising < en_fall)]
    slowest = latency(counting, changes[(changes > counting[0]) & (changes < en_fall)])
    hold_start, hold_end = en_fall + HOLD_SETTLE, en_fall + HOLD_SETTLE + HOLD_SPAN
    held = int(np.count_nonzero((changes > hold_start) & (changes < hold_end)))
    figures = {
        "fine_errors": wrong,
        "fine_samples": len(samples),
        "fine_states_seen": len({index for index in indices if index is not None}),
        "fine_latency_ps": slowest * 1e12,
        "held_changes": held,
        "counting_uw": power.average_power(time, wave["ifc"], vdd, samples[0], samples[-1]) * 1e6,
        "disabled_uw": power.average_power(time, wave["ifc"], vdd, hold_start, hold_end) * 1e6,
    }
    return figures


def main():
    try:
        context = Context()
        figures = measure(context)
    except (BenchError, ValueError, OSError) as problem:
        print(f"fcount: {problem}", file=sys.stderr)
        return 1
    for name in ("fine_errors", "fine_samples", "fine_states_seen", "held_changes"):
        print(f"{name} = {figures[name]}")
    for name in ("fine_latency_ps", "counting_uw", "disabled_uw"):
        print(f"{name} = {figures[name]:.1f}")
    print(f"sim_minutes = {context.minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
