"""Reference spur from the ripple of PFD, pump and filter on transistors at lock, with the oscillator's gain."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks import pump  # noqa: E402
from benches.blocks.oscillator import LOADS  # noqa: E402
from benches.blocks.context import BenchError, Context  # noqa: E402
from measure import edges, ngspice, spur  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402
from model import calibration  # noqa: E402

F_REF = 125e6
PERIOD = 1 / F_REF
RATIO = 24
OUTPUT_DIVIDE = 2
# band 0 has the least bank capacitance, so its gain is the largest of the bank
BAND = 0
STEP = 0.05
MAXSTEP = 6.7e-12
VBIAS_START = 0.5
KICK = 0.05
SETTLE = 100e-9
RAMP = 1e-9
AFTER = 80e-9
WINDOW = 6e-9
BEFORE_WINDOW = 32e-9
AFTER_WINDOW = 32e-9
SETTLED = 0.1
# a count of 1,024 reference cycles
COUNT_HZ = F_REF * RATIO / calibration.COUNT_CYCLES
CYCLES = 8
LONGEST = 32
SEARCH_CYCLES = 3
# net charge of the ripple run, as a lag of the feedback edge
LAG_TOLERANCE = 1.5e-12
REFINEMENTS = 3
PERIODIC = 0.05
# cmim density at the typical corner, farad per square micrometre
CMIM_DENSITY = 1.5e-15


def oscillator(context):
    """Gain and vctrl load of the oscillator around vdd/2, settled before and after a step of vctrl."""
    vdd = context.vdd
    low, high = vdd / 2 - STEP, vdd / 2 + STEP
    vbias = VBIAS_START * vdd
    stop = SETTLE + RAMP + AFTER
    bits = " ".join("hi" if BAND >> bit & 1 else "lo" for bit in range(4))
    deck = f"""* oscillator gain, band {BAND}, vctrl {low:.3f} to {high:.3f} V
{context.includes("vco")}

Vosc vdd_osc 0 {vdd:.6g}
Vdd vdd 0 {vdd:.6g}
Vbench vbench 0 {vdd:.6g}
Vctrl vctrl 0 pwl(0 {low:.6g} {SETTLE:.6g} {low:.6g} {SETTLE + RAMP:.6g} {high:.6g})
Vtrack vtrack 0 {0.5 * vdd:.6g}
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo

Xbias vdd 0 hi ib_cp ib_amp ib_cml ib_track bias_cgm
Xvco vdd_osc 0 hi vctrl vtrack {bits} ib_amp ck ckb vco
{LOADS}

.ic v(xvco.g_p)={vbias + KICK:.6g} v(xvco.g_n)={vbias - KICK:.6g}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck) i(vctrl)
tran {MAXSTEP:.4g} {stop:.6g} 0 {MAXSTEP:.4g}
wrdata spur_gain.dat v(ck) i(vctrl)
echo RUN DONE
.endc
.end
"""
    context.run("spur_gain", deck)
    wave = read_wrdata(context.folder / "spur_gain.dat", ["v(ck)", "i(vctrl)"])
    t, ck = wave["time"], wave["v(ck)"]
    level = vdd / 2

    def windows(end, span):
        return (edges.frequency(*cut(t, ck, end - span, end - span / 2), level),
                edges.frequency(*cut(t, ck, end - span / 2, end), level),
                edges.frequency(*cut(t, ck, end - span, end), level))

    # The amplitude loop wobbles by about a megahertz, so each level is read over a long window whose halves
    # hold two divider periods each.
    drifts = windows(SETTLE, BEFORE_WINDOW), windows(stop, AFTER_WINDOW)
    before, after = drifts[0][2], drifts[1][2]
    # settled when the halves of each window differ by a small part of the step's frequency change
    for end, (first, last, _) in zip((SETTLE, stop), drifts):
        if abs(last - first) > SETTLED * abs(after - before):
            raise BenchError(f"oscillator still moves {(last - first) / 1e6:.2f} MHz at {end * 1e9:.0f} ns, "
                             f"against {(after - before) / 1e6:.2f} MHz for the step")
    # just after the step, before the amplitude loop follows, as for a ripple at 125 MHz
    early = edges.frequency(*cut(t, ck, SETTLE + RAMP + 1e-9, SETTLE + RAMP + 1e-9 + WINDOW), level)
    settled_gain = (after - before) / (high - low)
    early_gain = (early - before) / (high - low)
    # the source's current flows out of vctrl into the oscillator, so the load's charge is its integral
    current = wave["i(vctrl)"]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (current[1:] + current[:-1]))))
    load = -(np.interp(stop, t, charge) - np.interp(SETTLE - 1e-9, t, charge)) / (high - low)
    if settled_gain <= 0 or early_gain <= 0 or not 0.1e-12 < load < 10e-12:
        raise BenchError(f"gain {settled_gain / 1e6:.1f} and {early_gain / 1e6:.1f} MHz/V, load {load * 1e12:.3f} pF")
    print(f"band {BAND}: {before / 1e9:.4f} GHz at {low:.3f} V, {after / 1e9:.4f} GHz at {high:.3f} V, "
          f"{early / 1e9:.4f} GHz just after the step", file=sys.stderr)
    return settled_gain, early_gain, load


def cut(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    return t[keep], v[keep]


def code_for(gain, vdd):
    """Pump code the calibration picks for this gain, from the counts of the held step."""
    return calibration.pump_code(round(gain * 0.2 * vdd / COUNT_HZ))


def ripple_run(context, name, vctrl, code, lag, load, cycles):
    """PFD, pump and filter with the reference and the feedback edge lag apart, from a preset at vctrl."""
    vdd = context.vdd
    high = PERIOD / 2 - 50e-12
    side = math.sqrt(load / CMIM_DENSITY) * 1e-6
    icp0, icp1 = pump.bits(code)
    stop = 2e-9 + (cycles + 0.5) * PERIOD
    deck = f"""* ripple at lock, code {code}, feedback {lag * 1e12:.2f} ps behind the reference
{context.includes()}

Vdd vdd 0 {vdd:.6g}
Vbench vbench 0 {vdd:.6g}
xhi hi vbench 0 sg13g2_tiehi
xlo lo vbench 0 sg13g2_tielo
Vref ref_src 0 pulse(0 {vdd:.6g} {2e-9:.6e} 50p 50p {high:.6e} {PERIOD:.6e})
Vfb fb_src 0 pulse(0 {vdd:.6g} {2e-9 + lag:.6e} 50p 50p {high:.6e} {PERIOD:.6e})
xref ref ref_src vbench 0 sg13g2_buf_4
xfb fb fb_src vbench 0 sg13g2_buf_4

xbias vdd 0 hi ib_cp ib_amp ib_cml ib_track bias_cgm
xpfd vdd 0 ref fb lo up upb dn dnb late early pfd
xcp vdd 0 up upb dn dnb pump_out hi ib_cp {icp0} {icp1} cp
* ammeter, the pump's current into the filter
Vpump pump_out vctrl_cp 0
xlf vdd 0 vctrl_cp vctrl lo lo vmid lf
* the oscillator's varactors on vctrl, {load * 1e12:.3f} pF as measured
xvaractor vctrl 0 cap_cmim w={side:.4e} l={side:.4e}

* diode loads of the other bias outputs, flag inputs
xamp_load ib_amp ib_amp 0 0 sg13_lv_nmos w=1u l=2u ng=1
xcml_load ib_cml ib_cml 0 0 sg13_lv_nmos w=1u l=2u ng=1
xtrack_load ib_track ib_track 0 0 sg13_lv_nmos w=1u l=2u ng=1
xlate_load late_q late_qn ref late hi vbench 0 sg13g2_dfrbp_1
xearly_load early_q early_qn fb early hi vbench 0 sg13g2_dfrbp_1

.ic v(vctrl_cp)={vctrl:.6g} v(vctrl)={vctrl:.6g} v(xlf.zero)={vctrl:.6g}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6e} 0 20p
wrdata {name}.dat v(ref) v(vctrl) v(upb) v(dn) i(vpump)
echo RUN DONE
.endc
.end
"""
    context.run(name, deck)
    wave = read_wrdata(context.folder / f"{name}.dat", ["v(ref)", "v(vctrl)", "v(upb)", "v(dn)", "i(vpump)"])
    if wave["time"][-1] < 2e-9 + cycles * PERIOD:
        raise BenchError(f"{name} ended at {wave['time'][-1] * 1e9:.2f} ns")
    return wave


def net_charge(wave, vdd):
    """Mean charge into the filter a cycle, over the whole cycles after the first."""
    reference = {"time": wave["time"], "v(ref0)": wave["v(ref)"]}
    charges = pump.cycle_charges(reference, wave["i(vpump)"], vdd, 2e-9 + PERIOD)
    return float(np.mean(charges))


def zero_charge_lag(context, vctrl, code, load):
    """Lag of the feedback edge at which this pump's net charge a cycle is zero, from two short runs.

    Mismatch samples differ from instance to instance, so the lag is found on the instance of the ripple run.
    """
    guess = pump.NOMINAL_UNIT * (3 + code)
    first = net_charge(ripple_run(context, "spur_lag_a", vctrl, code, 0.0, load, SEARCH_CYCLES), context.vdd)
    lag = -first / guess
    second = net_charge(ripple_run(context, "spur_lag_b", vctrl, code, lag, load, SEARCH_CYCLES), context.vdd)
    slope = (second - first) / lag if abs(lag) > 1e-12 else guess
    if not 0.5 * guess < slope < 1.5 * guess:
        raise BenchError(f"charge slope {slope * 1e6:.1f} uA against {guess * 1e6:.1f} uA nominal")
    return lag - second / slope, slope


def on_time(wave, vdd, start):
    t = wave["time"]
    up_on = edges.crossings(t, wave["v(upb)"], vdd / 2, "fall")
    up_off = edges.crossings(t, wave["v(upb)"], vdd / 2, "rise")
    down_on = edges.crossings(t, wave["v(dn)"], vdd / 2, "rise")
    down_off = edges.crossings(t, wave["v(dn)"], vdd / 2, "fall")
    times = []
    for rise_up in up_on[up_on > start]:
        rise_down = down_on[np.argmin(np.abs(down_on - rise_up))]
        later_up, later_down = up_off[up_off > rise_up], down_off[down_off > rise_down]
        if not len(later_up) or not len(later_down):
            continue
        times.append(min(later_up[0], later_down[0]) - max(rise_up, rise_down))
    if len(times) < 2:
        raise BenchError(f"{len(times)} pump pulses after {start * 1e9:.1f} ns")
    return float(np.mean(times))


def main():
    # The loop bench starts only once every sample of this bench has started.
    ngspice.QUEUE_CLASS = 0
    context = Context()
    vdd = context.vdd
    vctrl = vdd / 2
    settled_gain, early_gain, load = oscillator(context)
    gain = max(settled_gain, early_gain)
    code = code_for(settled_gain, vdd)
    lag, slope = zero_charge_lag(context, vctrl, code, load)
    # The short runs' lag is refined on the long run, whose later cycles may still move it, by the short runs'
    # slope and then by the secant through the long runs.
    tolerance = slope * LAG_TOLERANCE
    step_slope, previous = slope, None
    for attempt in range(REFINEMENTS + 1):
        name = "spur_ripple" if attempt == 0 else f"spur_ripple_{attempt}"
        wave = ripple_run(context, name, vctrl, code, lag, load, CYCLES)
        t = wave["time"]
        residual = net_charge(wave, vdd)
        if abs(residual) <= tolerance:
            break
        print(f"{residual * 1e15:.3f} fC a cycle left at {lag * 1e12:.2f} ps", file=sys.stderr)
        if previous is not None and abs(lag - previous[0]) > 0.01e-12:
            step_slope = (residual - previous[1]) / (lag - previous[0])
        if not 0.25 * slope < step_slope < 4 * slope:
            step_slope = slope
        previous = lag, residual
        lag -= residual / step_slope
    else:
        raise BenchError(f"{residual * 1e15:.3f} fC a cycle left at the lag of zero charge "
                         f"after {REFINEMENTS} refinements")
    # The filter's slower states may still move after the short run, so a ripple that is not yet periodic is run
    # again at the same lag for twice as many cycles.
    cycles = CYCLES
    while True:
        ripple = wave["v(vctrl)"]
        error = spur.periodic_error(t, ripple, PERIOD)
        amplitude = spur.amplitude(t, ripple, F_REF)
        if error <= PERIODIC * max(amplitude, 1e-6):
            break
        if cycles >= LONGEST:
            raise BenchError(f"ripple not periodic after {cycles} cycles: {error * 1e6:.3f} uV between its last "
                             f"periods, {amplitude * 1e6:.3f} uV at 125 MHz")
        print(f"ripple not periodic after {cycles} cycles, {error * 1e6:.3f} uV between its last periods "
              f"against {amplitude * 1e6:.3f} uV, run for {2 * cycles}", file=sys.stderr)
        cycles *= 2
        wave = ripple_run(context, f"spur_ripple_{cycles}_cycles", vctrl, code, lag, load, cycles)
        t = wave["time"]
    dbc = spur.sideband_dbc(amplitude, gain, F_REF, OUTPUT_DIVIDE)
    pulse = on_time(wave, vdd, t[-1] - 3 * PERIOD)
    print(f"CPU {context.minutes:.2f} min", file=sys.stderr)
    print(f"kvco_mhz_v = {settled_gain / 1e6:.2f}")
    print(f"kvco_step_mhz_v = {early_gain / 1e6:.2f}")
    print(f"vctrl_load_pf = {load * 1e12:.4f}")
    print(f"pump_code = {code}")
    print(f"offset_ps = {lag * 1e12:.2f}")
    print(f"on_time_ps = {pulse * 1e12:.1f}")
    print(f"ripple_uv = {amplitude * 1e6:.4f}")
    print(f"ref_spur_dbc = {dbc:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as problem:
        print(f"spur bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
