"""Tracking integrator with the loop filter and the bias: gm, offset, leakage, unity frequency, preset, clamp, freeze."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks.context import BenchError, Context, echoed_once  # noqa: E402
from benches.blocks.typical import Typical  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402

CELLS = ("track", "lf", "bias_cgm")
# the plan's fT over the corners; the track_unity row holds a tighter window at every corner
PLAN_UNITY_HZ = (1.5e3, 6e3)

# vtrack levels of the DC runs, as preset codes; code c is tap 1/2 + (c - 8)/21 of vdd
LEVEL_CODES = (0, 4, 8, 12, 15)
CENTRE_CODE = 8
SWEEP = 0.25
SWEEP_STEP = 1e-3
SAMPLES = 20
MISMATCH_SWEEP = 0.04
MISMATCH_STEP = 4e-3
AC_HZ = 100e3
# preset steps from the centre tap, the long ones and the mid ones whose tap sits highest in the ladder
PRESET_CODES = (0, 15, 4, 12)
PRESET_STEP = 1.5e-6
# a fine count of 0.24 MHz is about 2 mV on a slice of 110 MHz/V
PRESET_TOLERANCE = 2e-3
# the integrator's full drive, far past its linear range of a few n UT
DRIVE = 0.25
HOLD_BEFORE = 1.5e-6
CLAMP_RUN = 150e-6
FREEZE_RUN = 50e-6
EDGE = 50e-12


def tap(code, vdd):
    return (0.5 + (code - CENTRE_CODE) / 21) * vdd


def netlist_drives_vmid(netlist):
    """Whether lf's subcircuit connects vmid to a device, rather than only naming it as a port."""
    match = re.search(r"(?ims)^\.subckt\s+lf\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not match:
        raise BenchError("no lf subcircuit in the netlist")
    if "vmid" not in match[1].lower().split():
        raise BenchError("lf has no vmid port")
    body = [line for line in match[2].split("\n") if line.strip() and not line.lstrip().startswith(("*", "+"))]
    return any("vmid" in line.split(";")[0].lower().split()[1:] for line in body)


def mismatch_header(text):
    """The corner's header with the kit's mismatch section of the sg13_lv devices."""
    pattern = re.compile(r"(?m)^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_(tt|ss|ff|sf|fs))\s*$")
    if len(pattern.findall(text)) != 1:
        raise BenchError("the header has no single cornerMOSlv.lib section to draw mismatch from")
    return pattern.sub(r"\1_mismatch", text)


def balance(vctrl, current):
    """Input of zero output current and the slope there, from one monotonic sweep."""
    vctrl, current = np.asarray(vctrl, float), np.asarray(current, float)
    if len(vctrl) < 5 or len(vctrl) != len(current) or not np.all(np.isfinite(current)):
        raise BenchError("sweep too short or garbled")
    signs = np.sign(current)
    crossings = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if len(crossings) != 1:
        raise BenchError(f"{len(crossings)} zero crossings of the output current over the sweep")
    index = crossings[0]
    fraction = current[index] / (current[index] - current[index + 1])
    zero = vctrl[index] + fraction * (vctrl[index + 1] - vctrl[index])
    near = slice(max(index - 2, 0), min(index + 4, len(vctrl)))
    slope = np.polyfit(vctrl[near], current[near], 1)[0]
    return float(zero), float(slope)


def tail(current):
    """Full output current: the mean magnitude at the sweep's two ends, which must have opposite signs."""
    first, last = float(current[0]), float(current[-1])
    if first * last >= 0:
        raise BenchError("the sweep's ends do not drive the output both ways")
    return 0.5 * (abs(first) + abs(last))


def settle_time(t, v, start, stop, tolerance):
    """Time from start until v stays within tolerance of its value at stop."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    window = (t >= start) & (t <= stop)
    if window.sum() < 3:
        raise BenchError(f"fewer than three points between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    final = float(np.interp(stop, t, v))
    outside = np.nonzero(window & (np.abs(v - final) > tolerance))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        return stop - start
    # crossing of the tolerance band between the last point outside and the next
    error = np.abs(v[last:last + 2] - final)
    crossing = t[last] + (error[0] - tolerance) / (error[0] - error[1]) * (t[last + 1] - t[last])
    return float(min(crossing, stop) - start)


def offset_spread(offsets):
    values = np.asarray(offsets, float)
    if len(values) < 10 or not np.all(np.isfinite(values)):
        raise BenchError(f"{len(values)} mismatch samples")
    sigma = float(np.std(values, ddof=1))
    if sigma < 1e-9:
        raise BenchError("the mismatch samples agree within 1 nV, so mismatch did not act")
    return float(np.mean(values)), sigma


def fixture(context, vmid_from_lf, count=1):
    """Bias, filter and integrators, each with vtrack forced by its own source Vforce<index>."""
    vdd = context.vdd
    lines = [
        f"Vdd vdd 0 {vdd:.6g}",
        "Vtrack_supply vdd vdd_track 0",
        "xen en vdd 0 sg13g2_tiehi",
        "xlo lo vdd 0 sg13g2_tielo",
        "* the filter's input from the bench, as the pump would hold it",
        "Vpump pump 0 {vdd/2}",
        "Rpump pump vctrl_cp 1k",
        "xlf vdd 0 vctrl_cp vctrl lo lo vmid lf",
    ]
    if not vmid_from_lf:
        lines += ["* lf does not drive vmid yet", f"Vmid vmid_source 0 {vdd / 2:.6g}", "Rmid vmid_source vmid 10k"]
    lines += ["* logic through kit cells",
              "Vhold_source hold_source 0 0", "xhold hold hold_source vdd 0 sg13g2_buf_1",
              "Vfreeze_source freeze_source 0 0", "xfreeze freeze freeze_source vdd 0 sg13g2_buf_1"]
    for bit in range(4):
        lines += [f"Vp{bit}_source p{bit}_source 0 {vdd if CENTRE_CODE >> bit & 1 else 0:.6g}",
                  f"xp{bit} p{bit} p{bit}_source vdd 0 sg13g2_buf_1"]
    for index in range(count):
        lines += [f"xbias{index} vdd 0 en ib_cp{index} ib_amp{index} ib_cml{index} ib_track{index} bias_cgm",
                  f"xcp_load{index} ib_cp{index} ib_cp{index} 0 0 sg13_lv_nmos w=1u l=2u",
                  f"xamp_load{index} ib_amp{index} ib_amp{index} 0 0 sg13_lv_nmos w=1u l=2u",
                  f"xcml_load{index} ib_cml{index} ib_cml{index} 0 0 sg13_lv_nmos w=1u l=2u",
                  f"Vforce{index} vtrack{index} 0 {vdd / 2:.6g} ac 1"]
        supply = "vdd_track" if index == 0 else "vdd"
        lines += [f"Vib{index} ib_track{index} ib_dut{index} 0",
                  f"xdut{index} {supply} 0 en vctrl vmid vtrack{index} hold freeze p0 p1 p2 p3 ib_dut{index} track"]
    return "\n".join(lines)


def run_dc(context, vmid_from_lf):
    vdd = context.vdd
    blocks = []
    for code in LEVEL_CODES:
        blocks.append(f"""alter vforce0 dc={tap(code, vdd):.6g}
dc vpump {(0.5 - SWEEP / 1.2) * vdd:.6g} {(0.5 + SWEEP / 1.2) * vdd:.6g} {SWEEP_STEP:.6g}
wrdata track_sweep{code}.dat v(vctrl) v(vmid) i(vforce0)""")
    deck = f"""* track, DC sweeps, frozen leakage and the capacitance on vtrack
{context.includes()}
{fixture(context, vmid_from_lf)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vmid_level = v(vmid)
let ib_level = i(vib0)
echo vmid $&vmid_level
echo ib $&ib_level
{chr(10).join(blocks)}
alter vfreeze_source dc={vdd:.6g}
alter vpump dc={(0.5 - SWEEP / 1.2) * vdd:.6g}
dc vforce0 {tap(min(LEVEL_CODES), vdd):.6g} {tap(max(LEVEL_CODES), vdd) + vdd / 42:.6g} {vdd / 21:.6g}
wrdata track_frozen.dat v(vtrack0) i(vforce0)
alter vforce0 dc={vdd / 2:.6g}
ac lin 1 {AC_HZ:.6g} {AC_HZ:.6g}
let reactive = imag(i(vforce0))
echo reactive $&reactive
echo RUN DONE
.endc
.end
"""
    text = context.run("track_dc", deck)
    sweeps = {}
    for code in LEVEL_CODES:
        data = read_wrdata(context.folder / f"track_sweep{code}.dat", ["v(vctrl)", "v(vmid)", "i(vforce0)"])
        # ngspice counts a source's current from its positive node through it, so i(vforce) is the current
        # that the integrator drives into vtrack
        sweeps[code] = (data["v(vctrl)"] - data["v(vmid)"], data["i(vforce0)"])
    data = read_wrdata(context.folder / "track_frozen.dat", ["v(vtrack0)", "i(vforce0)"])
    frozen = at_taps(data["v(vtrack0)"], data["i(vforce0)"], vdd)
    return sweeps, frozen, echoed_once(text, "reactive"), echoed_once(text, "vmid"), abs(echoed_once(text, "ib"))


def at_taps(vtrack, current, vdd):
    """Currents of one sweep of vtrack in tap steps, at the taps of LEVEL_CODES."""
    vtrack, current = np.asarray(vtrack, float), np.asarray(current, float)
    if len(vtrack) != len(current) or not np.all(np.isfinite(current)):
        raise BenchError("frozen sweep garbled")
    values = {}
    for code in LEVEL_CODES:
        nearest = int(np.argmin(np.abs(vtrack - tap(code, vdd)))) if len(vtrack) else 0
        if not len(vtrack) or abs(vtrack[nearest] - tap(code, vdd)) > 1e-3:
            raise BenchError(f"the frozen sweep has no point at the tap of code {code}")
        values[code] = float(current[nearest])
    return values


def run_mismatch(context, vmid_from_lf, vmid):
    """Offsets at vdd/2 of SAMPLES instances, each drawing its own mismatch from the kit's sections.

    Instances at a forced vtrack share one sweep of vctrl; in unity feedback the operating point of so many
    high-gain loops with their comparators took over ten CPU minutes to converge.
    """
    header = Path(context.folder / "mismatch_header.spice")
    header.write_text(mismatch_header(context.header.read_text()))
    includes = context.includes().replace(f'.include "{context.header}"', f'.include "{header}"')
    currents = " ".join(f"i(vforce{index})" for index in range(SAMPLES))
    deck = f"""* track, offsets of {SAMPLES} mismatch samples at vdd/2
{includes}
{fixture(context, vmid_from_lf, SAMPLES)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vpump {vmid - MISMATCH_SWEEP:.6g} {vmid + MISMATCH_SWEEP:.6g} {MISMATCH_STEP:.6g}
wrdata track_mismatch.dat v(vctrl) v(vmid) {currents}
echo RUN DONE
.endc
.end
"""
    context.run("track_mismatch", deck)
    names = ["v(vctrl)", "v(vmid)"] + [f"i(vforce{index})" for index in range(SAMPLES)]
    data = read_wrdata(context.folder / "track_mismatch.dat", names)
    difference = data["v(vctrl)"] - data["v(vmid)"]
    return np.array([balance(difference, data[f"i(vforce{index})"])[0] for index in range(SAMPLES)])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(times, levels, start_level):
    points, level = [(0.0, start_level)], start_level
    for time, new in zip(times, levels):
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points


def run_transient(context, vmid_from_lf, vmid, rising):
    """Preset steps from the centre tap, the clamp driven both ways, and a frozen run at full drive."""
    vdd = context.vdd
    # preset steps, each from the centre tap and back
    edges, codes = [], []
    time = HOLD_BEFORE
    for code in PRESET_CODES:
        edges += [time, time + PRESET_STEP]
        codes += [code, CENTRE_CODE]
        time += 2 * PRESET_STEP
    high_release = time + HOLD_BEFORE
    low_start = high_release + CLAMP_RUN
    low_release = low_start + HOLD_BEFORE
    freeze_start = low_release + CLAMP_RUN
    freeze_release = freeze_start + HOLD_BEFORE
    stop = freeze_release + FREEZE_RUN
    code_times = edges + [time, low_start, freeze_start]
    code_levels = codes + [15, 0, CENTRE_CODE]
    up = vmid - DRIVE if rising else vmid + DRIVE
    down = vmid + DRIVE if rising else vmid - DRIVE
    hold = steps([high_release, low_start, low_release, freeze_start, freeze_release], [0, vdd, 0, vdd, 0], vdd)
    freeze = steps([freeze_start], [vdd], 0)
    pump = steps([time, low_start, freeze_start], [up, down, up], vmid)
    bits = []
    for bit in range(4):
        levels = [vdd if code >> bit & 1 else 0 for code in code_levels]
        bits.append(f"Vp{bit} p{bit}_source 0 {pwl(steps(code_times, levels, vdd if CENTRE_CODE >> bit & 1 else 0))}")
    fixed = fixture(context, vmid_from_lf).split("\n")
    fixed = [line for line in fixed if not line.startswith(("Vforce", "Vhold_source", "Vfreeze_source", "Vpump", "Vp"))]
    deck = f"""* track, preset steps, clamps and freeze
{context.includes()}
{chr(10).join(fixed)}
Vpump pump 0 {pwl(pump)}
Vhold_source hold_source 0 {pwl(hold)}
Vfreeze_source freeze_source 0 {pwl(freeze)}
{chr(10).join(bits)}
.option method=trap
.tran 2n {stop:.6e} 0 200n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata track_tran.dat v(vtrack0) i(vtrack_supply) i(vib0)
echo RUN DONE
.endc
.end
"""
    context.run("track_tran", deck)
    wave = read_wrdata(context.folder / "track_tran.dat", ["v(vtrack0)", "i(vtrack_supply)", "i(vib0)"])
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise BenchError(f"transient ended at {t[-1] * 1e6:.2f} us")
    return wave, {"edges": edges, "high": (high_release, low_start), "low": (low_release, freeze_start),
                  "freeze": (freeze_release, stop), "hold": (HOLD_BEFORE, time)}


def mean_over(t, values, start, stop):
    window = (t >= start) & (t <= stop)
    if window.sum() < 2:
        raise BenchError("no points to average")
    return float(np.trapezoid(values[window], t[window]) / (t[window][-1] - t[window][0]))


def gain(sweeps, reactive):
    """Offset at each level, gm and tail at the centre tap, and the capacitance on vtrack, from the DC run."""
    systematic = {}
    for code, (difference, current) in sweeps.items():
        zero, slope = balance(difference, current)
        systematic[code] = zero
        if code == CENTRE_CODE:
            gm, full = slope, tail(current)
    # the capacitor draws its current out of the source
    capacitance = -reactive / (2 * math.pi * AC_HZ)
    if not 1e-12 < capacitance < 100e-12:
        raise BenchError(f"{capacitance * 1e12:.3f} pF on vtrack")
    return systematic, gm, full, capacitance


def unity_check(folder):
    """The unity frequency at tt from the DC run alone, against the plan's 1.5 to 6 kHz, in seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    context = Typical(folder, CELLS)
    sweeps, _, reactive, _, _ = run_dc(context, netlist_drives_vmid(context.netlist.read_text()))
    _, gm, full, capacitance = gain(sweeps, reactive)
    unity = abs(gm) / (2 * math.pi * capacitance)
    print(f"gm_ns = {abs(gm) * 1e9:.2f}")
    print(f"tail_na = {full * 1e9:.3f}")
    print(f"unity_khz = {unity / 1e3:.3f}")
    if not PLAN_UNITY_HZ[0] <= unity <= PLAN_UNITY_HZ[1]:
        raise BenchError(f"unity frequency {unity / 1e3:.3f} kHz outside the plan's "
                         f"{PLAN_UNITY_HZ[0] / 1e3:.1f} to {PLAN_UNITY_HZ[1] / 1e3:.1f} kHz")


def main():
    if sys.argv[1:2] == ["unity"]:
        unity_check((Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/track_unity").resolve())
        return
    if sys.argv[1:]:
        raise BenchError(f"unknown mode {' '.join(sys.argv[1:])}, the modes are the default and 'unity [folder]'")
    context = Context()
    vdd = context.vdd
    vmid_from_lf = netlist_drives_vmid(context.netlist.read_text())
    sweeps, frozen, reactive, vmid, ib = run_dc(context, vmid_from_lf)
    systematic, gm, full, capacitance = gain(sweeps, reactive)
    mean, sigma = offset_spread(run_mismatch(context, vmid_from_lf, vmid))
    worst_systematic = max(abs(value) for value in systematic.values())
    leakage = max(abs(value) for value in frozen.values())

    # a negative gm lowers vtrack as vctrl rises
    wave, marks = run_transient(context, vmid_from_lf, vmid, gm < 0)
    t, v = wave["time"], wave["v(vtrack0)"]
    settles = [settle_time(t, v, edge, edge + PRESET_STEP, PRESET_TOLERANCE) for edge in marks["edges"]]
    high = (t >= marks["high"][0]) & (t <= marks["high"][1])
    low = (t >= marks["low"][0]) & (t <= marks["low"][1])
    start, stop = marks["freeze"]
    drift = float(np.interp(stop, t, v) - np.interp(start + 1e-6, t, v))
    supply = wave["i(vtrack_supply)"] + np.abs(wave["i(vib0)"])
    running = mean_over(t, supply, start + 1e-6, stop) * vdd
    holding = mean_over(t, supply, *marks["hold"]) * vdd

    print(f"preset settling {', '.join(f'{value * 1e9:.1f}' for value in settles)} ns", file=sys.stderr)
    print(f"CPU {context.minutes:.2f} min, vmid {'from lf' if vmid_from_lf else 'from the bench'}, "
          f"offsets by level {', '.join(f'{code}: {value * 1e3:.2f} mV' for code, value in systematic.items())}, "
          f"mismatch mean {mean * 1e3:.2f} mV", file=sys.stderr)
    print(f"vmid_v = {vmid:.4f}")
    print(f"vmid_from_lf = {int(vmid_from_lf)}")
    print(f"ib_ua = {ib * 1e6:.3f}")
    print(f"gm_ns = {abs(gm) * 1e9:.2f}")
    print(f"gm_sign = {int(np.sign(gm))}")
    print(f"tail_na = {full * 1e9:.3f}")
    print(f"cap_pf = {capacitance * 1e12:.3f}")
    print(f"unity_khz = {abs(gm) / (2 * math.pi * capacitance) / 1e3:.3f}")
    print(f"offset_systematic_mv = {worst_systematic * 1e3:.3f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"offset_mv = {(worst_systematic + 3 * sigma) * 1e3:.3f}")
    print(f"leakage_pa = {leakage * 1e12:.2f}")
    print(f"leakage_pct = {100 * leakage / full:.3f}")
    print(f"preset_settle_us = {max(settles) * 1e6:.4f}")
    print(f"clamp_low_v = {float(np.min(v[low])):.4f}")
    print(f"clamp_high_v = {float(np.max(v[high])):.4f}")
    print(f"freeze_drift_mv = {drift * 1e3:.4f}")
    print(f"power_uw = {running * 1e6:.3f}")
    print(f"power_hold_uw = {holding * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as problem:
        print(f"track bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
