"""Oscillator bank bench: tuning curves, Kvco at lock, envelope settling, supply pushing and device stress.

Every run starts from enable. The sweep reads each band at five vctrl points, the band moving one bit at a
time and vctrl stepping up in one band and down in the next, so a band change never comes with a vctrl step.
It ends with every bit turning off at once while vctrl jumps to the top of the window. Each frequency comes
from the zero crossings of the differential gate voltage at the end of a hold. A hold whose envelope has not
stayed within 3 % of its final value for its last 5 ns is counted as unsettled, and a tank that stops fails the
bench. The lock run holds band 8 (or the band nearest 3.0 GHz at vdd/2) at its lock point with the oscillator's
own supply at vdd and 30 mV either side. Beside it the tracking run reads the same band at vmid and 50 mV either
side with vtrack at its centre, vdd/2, then at seven points of vtrack over 0.1 to 1.1 V with vctrl at vmid. Every
other run holds vtrack at vdd/2. With no band reaching 3.0 GHz there is neither run, and the other figures still
print.
The sweeps and the tracking run load ck and ckb with capacitors that draw the charge of the MMD's first cell and
div2 a cycle, and the lock run with the cells themselves. The lock run's frequency at the lock point read from the
sweeps' curve, as an offset from 3.0 GHz, covers the curve's fit and the loads' difference together.
Stress is the largest voltage between any two terminals of any MOS device of vco_core, vco_amp and vco_buf
over every run, and over the tracking run alone.
With the argument ends it reads only band 15 at 0.3 V and band 0 at 0.9 V, each at the end of an enable hold
in a run of its own. With the argument core it runs the sweep at the two ends of the window alone, on the extracted
core that signoff gives with the coils, amplitude limit, buffer and bias from their schematics, and prints the
least overlap of adjacent bands.
"""

import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks.oscillator import divider_loads  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.ngspice import SimulationError, kit_paths, run  # noqa: E402

BANDS = 16
VCTRL = [0.3, 0.45, 0.6, 0.75, 0.9]
F_LOCK = 3.0e9
# pushing by vdd_osc 30 mV either side, in band 8 if it reaches 3.0 GHz
PUSH_V = 0.03
PUSH_BAND = 8
# One bit flips at each band change. The order starts where the band search starts and ends in band 15 at
# the low end, from where every bit turns off at once.
ORDER = [8, 9, 11, 10, 2, 3, 1, 0, 4, 5, 7, 6, 14, 12, 13, 15]
# Two sweep runs at once, each from enable and of about equal length. The second starts in the band where the
# first ends, so every band change of the order is simulated once, and its readings of that first band are
# dropped.
SWEEP_RUNS = [ORDER[:9], ORDER[8:]]
# vctrl's resting point with two-path tuning, until lf's vmid sets it
VMID = 0.6
# Kv1 at vmid from a parabola through vmid and this far either side
FINE_STEP = 0.05
# vtrack over the tracking slice's range, with its centre vdd/2 and this far either side for Kv2
TRACK_ENDS = (0.1, 1.1)
TRACK_INNER = (0.35, 0.85)
TRACK_STEP = 0.05

# schedule in ns
# The swing settles within 3 % about 250 ns after enable, 18 to 30 ns after a vctrl step and 60 to 80 ns
# after a band change at tt and ff; the frequency follows the band's slow switch gates some tens of ns more.
T_EN = 20.0
T_START = 280.0
T_VRAMP = 5.0
T_VHOLD = 45.0
# after a band change, by the highest bit that flipped
T_BAND = {0: 80.0, 1: 90.0, 2: 100.0, 3: 120.0}
# the frequency still moves some 0.5 MHz 30 ns after a step, as much as the pushing over 30 mV
T_SRAMP = 10.0
T_SHOLD = 70.0
# a 1 ns ramp stopped ngspice at ss at the jump
T_JRAMP = 5.0
T_JUMP = 150.0
# vtrack reaches the varactor through the slice's bias resistors, and at tt the frequency's tail after a step
# takes about 12 ns at the bottom of vtrack's range, 15 ns at 0.35 V and 30 to 45 ns at the top, where the varactor
# is inverted
T_TRAMP = 10.0
T_THOLD_BELOW = 90.0
T_THOLD_CROSS = 130.0
T_THOLD_ABOVE = 150.0
# a tracking hold's frequency has settled when it has moved at most F_SETTLE over its last T_FQUIET
F_SETTLE = 0.2e6
T_FQUIET = 10.0
T_MEASURE = 2.5
STOPPED = "oscillation stopped"
# a hold has settled when its envelope stays within SETTLE of its final value for at least T_QUIET
SETTLE = 0.03
T_QUIET = 5.0
MAX_STEP = 6.7e-12

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
OSCILLATOR_CELLS = ("vco_core", "vco_amp", "vco_buf")
# bench nodes of the vco's ports
VCO_PORTS = {"vdd": "vdd_osc", "vss": "0", "en": "en", "vctrl": "vctrl", "vtrack": "vtrack", "band0": "band0",
             "band1": "band1", "band2": "band2", "band3": "band3", "ib": "ib", "ck": "ck", "ckb": "ckb"}


def fail(message):
    print(f"bank: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(*texts):
    subckts = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                name = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = {"ports": ports, "lines": []}
                subckts.setdefault(name, current)
            elif key == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subckts


def flatten(subckts, cell, nodes, path, owner, devices):
    """MOS devices below an instance, with their terminals as top-level node names."""
    body = subckts[cell]
    if len(body["ports"]) != len(nodes):
        fail(f"{cell} has {len(body['ports'])} ports, instance gives {len(nodes)}")
    names = dict(zip(body["ports"], nodes))

    def node(local):
        local = local.lower()
        if local in names:
            return names[local]
        if local in ("0", "gnd"):
            return "0"
        return f"{path}.{local}"

    for words in body["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        args = [w for w in words[1:] if "=" not in w]
        model = args[-1].lower()
        terminals = [node(w) for w in args[:-1]]
        instance = f"{path}.{words[0].lower()}"
        if model in MOS_MODELS:
            devices.append((instance, owner, terminals))
        elif model in subckts:
            inner = model if model in OSCILLATOR_CELLS else owner
            flatten(subckts, model, terminals, instance, inner, devices)


def vco_nodes(subckts):
    if "vco" not in subckts:
        fail("no subcircuit vco")
    ports = subckts["vco"]["ports"]
    unknown = [p for p in ports if p not in VCO_PORTS]
    if unknown or len(ports) != len(VCO_PORTS):
        fail(f"vco ports {' '.join(ports)} do not match {' '.join(VCO_PORTS)}")
    return [VCO_PORTS[p] for p in ports]


def stress_pairs(subckts):
    for cell in OSCILLATOR_CELLS:
        if cell not in subckts:
            fail(f"no subcircuit {cell}")
    devices = []
    flatten(subckts, "vco", vco_nodes(subckts), "xvco", None, devices)
    devices = [d for d in devices if d[1] in OSCILLATOR_CELLS]
    for cell in OSCILLATOR_CELLS:
        if not any(d[1] == cell for d in devices):
            fail(f"no MOS device found in {cell}")
    pairs = {}
    for instance, owner, terminals in devices:
        for i in range(len(terminals)):
            for j in range(i + 1, len(terminals)):
                a, b = sorted((terminals[i], terminals[j]))
                if a != b:
                    pairs.setdefault((a, b), instance)
    return pairs


def vexpr(a, b):
    if a == "0":
        return f"v({b})"
    if b == "0":
        return f"v({a})"
    return f"v({a})-v({b})"


# measurement

def envelope(t, v):
    """Differential peak swing of each cycle, half the peak to peak between rising zero crossings.

    Returns the cycles' start and end times and their swings.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = crossings(t, v, 0.0, edge="rise")
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising zero crossings, need 2")
    index = np.searchsorted(t, edges)
    swing = np.empty(len(edges) - 1)
    for k in range(len(edges) - 1):
        cycle = v[index[k]:index[k + 1]]
        swing[k] = (cycle.max() - cycle.min()) / 2
    return edges[:-1], edges[1:], swing


def settle_time(starts, ends, swing, t_change, t_end, t_final, tolerance=SETTLE):
    """Time from t_change until the swing stays within tolerance of its mean after t_final, up to t_end.

    Cycles that end after t_end are not counted. A hold whose swing never enters the band gives t_end - t_change.
    """
    if not t_change < t_final < t_end:
        raise ValueError("need t_change < t_final < t_end")
    inside = (starts >= t_change) & (ends <= t_end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two cycles between {t_change * 1e9:.2f} and {t_end * 1e9:.2f} ns")
    s, e, a = starts[inside], ends[inside], swing[inside]
    tail = s >= t_final
    if not np.any(tail):
        raise ValueError(f"no whole cycle between {t_final * 1e9:.2f} and {t_end * 1e9:.2f} ns")
    final = float(np.mean(a[tail]))
    if final <= 0:
        raise ValueError("no swing")
    outside = np.flatnonzero(np.abs(a / final - 1) > tolerance)
    if len(outside) == 0:
        return 0.0, final
    return float(e[outside[-1]] - t_change), final


def longest_gap(edges, t0, t1):
    """Longest time without a rising crossing between t0 and t1."""
    inside = edges[(edges >= t0) & (edges <= t1)]
    return float(np.max(np.diff(np.concatenate([[t0], inside, [t1]]))))


def frequency(edges, t0, t1):
    inside = edges[(edges >= t0) & (edges <= t1)]
    if len(inside) < 6:
        raise ValueError(f"only {len(inside)} cycles between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def drift(t, v, t0, t1):
    """Slope of a least-squares line through v over the window, V/s."""
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"too few points between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return float(np.polyfit(t[inside] - t0, v[inside], 1)[0])


def charge(t, i, t0, t1):
    """Integral of i from t0 to t1, with the current at each end interpolated between the samples around it."""
    # a run's last point can fall a rounding error short of its stop time
    if t[-1] < t1 <= t[-1] + 1e-15:
        t1 = t[-1]
    inside = (t > t0) & (t < t1)
    if not (t[0] <= t0 and t1 <= t[-1]) or not np.any(inside):
        raise ValueError(f"no samples between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    ti = np.concatenate(([t0], t[inside], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(ti)))


def local_slope(v, f, target=F_LOCK):
    """Lock vctrl and the slope there, from a parabola through the three points nearest the target.

    A curve that does not reach the target gives the slope at the window end nearest it and no lock vctrl.
    """
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    if len(v) < 3 or v.shape != f.shape or not np.all(np.diff(v) > 0):
        raise ValueError("need three or more points at increasing vctrl")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise ValueError("NaN or infinite point")
    above = f >= target
    brackets = np.flatnonzero(above[:-1] != above[1:])
    if len(brackets) == 0:
        # the loop drives vctrl to the end where the frequency is nearest the target
        end = int(np.argmin(np.abs(f[[0, -1]] - target))) * (len(v) - 1)
        three = slice(0, 3) if end == 0 else slice(len(v) - 3, len(v))
        p = np.polyfit(v[three], f[three], 2)
        return math.nan, float(np.polyval(np.polyder(p), v[end]))
    k = int(brackets[0])
    linear = v[k] + (target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k])
    middle = int(np.clip(k if linear - v[k] < v[k + 1] - linear else k + 1, 1, len(v) - 2))
    p = np.polyfit(v[middle - 1:middle + 2], f[middle - 1:middle + 2], 2)
    roots = np.roots(p - np.array([0, 0, target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and v[k] <= r.real <= v[k + 1]]
    lock = min(roots, key=lambda r: abs(r - linear)) if roots else linear
    return float(lock), float(np.polyval(np.polyder(p), lock))


def parabola_near(v, f, x):
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    if len(v) < 3 or v.shape != f.shape or not np.all(np.diff(v) > 0):
        raise ValueError("need three or more points at increasing voltage")
    if not (np.all(np.isfinite(f)) and math.isfinite(x) and v[0] <= x <= v[-1]):
        raise ValueError(f"{x} outside the points or NaN")
    middle = int(np.clip(np.argmin(np.abs(v - x)), 1, len(v) - 2))
    return np.polyfit(v[middle - 1:middle + 2], f[middle - 1:middle + 2], 2)


def value_at(v, f, x):
    """The curve at x from a parabola through the three points nearest it."""
    return float(np.polyval(parabola_near(v, f, x), x))


def slope_at(v, f, x):
    """The curve's slope at x from a parabola through the three points nearest it."""
    return float(np.polyval(np.polyder(parabola_near(v, f, x)), x))


def reach(v, f, centre):
    """How far the curve reaches below and above its value at centre, both zero or more.

    The reach ends where the curve turns back, since past that point the path's gain has the wrong sign. A centre
    between two points takes its value from value_at.
    """
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    if len(v) < 3 or v.shape != f.shape or not np.all(np.diff(v) > 0):
        raise ValueError("need three or more points at increasing voltage")
    if not np.all(np.isfinite(f)):
        raise ValueError("NaN or infinite point")
    at = np.flatnonzero(np.abs(v - centre) < 1e-9)
    if len(at):
        k = int(at[0])
    else:
        k = int(np.searchsorted(v, centre))
        f = np.insert(f, k, value_at(v, f, centre))
        v = np.insert(v, k, centre)
    sign = np.sign(f[min(k + 1, len(v) - 1)] - f[max(k - 1, 0)])
    if sign == 0:
        return 0.0, 0.0
    right = k
    while right + 1 < len(v) and (f[right + 1] - f[right]) * sign > 0:
        right += 1
    left = k
    while left > 0 and (f[left] - f[left - 1]) * sign > 0:
        left -= 1
    low, high = (f[left], f[right]) if sign > 0 else (f[right], f[left])
    return float(f[k] - low), float(high - f[k])


# schedule

def hold(kind, start, length, band, vctrl, supply, vtrack, ramp=0.0):
    return dict(kind=kind, start=start, end=start + length, band=band, vctrl=vctrl, supply=supply, vtrack=vtrack,
                ramp=ramp)


def sweep_schedule(bands, first_index, vdd, jump, window=VCTRL):
    """Holds of one sweep run, bands ORDER[first_index:first_index + len(bands)], ending in the jump if asked."""
    holds = []

    def points(index):
        return window if index % 2 == 0 else window[::-1]

    t = T_EN
    band = bands[0]
    for n, band_next in enumerate(bands):
        index = first_index + n
        levels = points(index)
        if n == 0:
            holds.append(hold("enable", t, T_START, band_next, levels[0], vdd, vdd / 2))
        else:
            flipped = band ^ band_next
            if bin(flipped).count("1") != 1:
                fail(f"band {band} to {band_next} flips more than one bit")
            holds.append(hold("band", t, T_BAND[flipped.bit_length() - 1], band_next, levels[0], vdd, vdd / 2))
        t = holds[-1]["end"]
        band = band_next
        for level in levels[1:]:
            holds.append(hold("vctrl", t, T_VHOLD, band, level, vdd, vdd / 2, ramp=T_VRAMP))
            t = holds[-1]["end"]
    if jump:
        if (band, holds[-1]["vctrl"]) != (BANDS - 1, VCTRL[0]):
            fail("the sweep does not end in the lowest band at the low end")
        holds.append(hold("jump", t, T_JUMP, 0, VCTRL[-1], vdd, vdd / 2, ramp=T_JRAMP))
    return holds


def sweep_schedules(vdd, levels=VCTRL, jump=True):
    """Name, holds and repeated first band of each sweep run."""
    schedules, first = [], 0
    for number, bands in enumerate(SWEEP_RUNS):
        last = jump and number == len(SWEEP_RUNS) - 1
        schedules.append((f"sweep{number + 1}", sweep_schedule(bands, first, vdd, last, levels),
                          bands[0] if number else None))
        first += len(bands) - 1
    return schedules


def lock_schedule(band, vctrl, vdd):
    """The lock point at vdd, then at vdd_osc 30 mV above and below."""
    holds = [hold("enable", T_EN, T_START, band, vctrl, vdd, vdd / 2)]
    for supply in (vdd + PUSH_V, vdd - PUSH_V):
        holds.append(hold("supply", holds[-1]["end"], T_SHOLD, band, vctrl, supply, vdd / 2, ramp=T_SRAMP))
    return holds


def fine_levels():
    return [VMID - FINE_STEP, VMID, VMID + FINE_STEP]


def track_levels(vdd):
    centre = vdd / 2
    return sorted({*TRACK_ENDS, *TRACK_INNER, centre - TRACK_STEP, centre, centre + TRACK_STEP})


def tracking_schedule(band, vdd):
    """The fine curve about vmid with vtrack at its centre, then vtrack across its range with vctrl at vmid.

    vtrack steps first to either side of its centre, so that the points of Kv2 follow small steps, then up to the
    top of its range and down to the bottom. The step across the centre ends below it, where the slice settles
    fastest.
    """
    centre = vdd / 2
    low, middle, high = fine_levels()
    holds = [hold("enable", T_EN, T_START, band, low, vdd, centre)]
    for level in (high, middle):
        holds.append(hold("fine", holds[-1]["end"], T_VHOLD, band, level, vdd, centre, ramp=T_VRAMP))
    levels = track_levels(vdd)
    k = levels.index(centre)
    for level in [levels[k - 1], levels[k + 1], *levels[k + 2:], *levels[k - 2::-1]]:
        if level > centre:
            length = T_THOLD_ABOVE
        else:
            length = T_THOLD_CROSS if holds[-1]["vtrack"] > centre else T_THOLD_BELOW
        holds.append(hold("track", holds[-1]["end"], length, band, VMID, vdd, level, ramp=T_TRAMP))
    return holds


def pwl(points):
    """PWL text from (time_ns, value, edge_ns) changes."""
    out = [(0.0, points[0][1])]
    for t, value, edge in points[1:]:
        if value != out[-1][1]:
            out.append((t, out[-1][1]))
            out.append((t + edge, value))
    return "pwl(" + " ".join(f"{t:.3f}n {v:.5g}" for t, v in out) + ")"


def load_lines(subckts, cells):
    """Next stages on ck and ckb, the mmd's first cell and div2, as cells or as the charge they draw a cycle."""
    if not cells:
        return divider_loads()
    for cell in ("div2", "tspc23"):
        if cell not in subckts:
            fail(f"no subcircuit {cell} in the netlist")
    return "\n".join(["xtie_p plo vdd 0 sg13g2_tielo", "xtie_m mlo vdd 0 sg13g2_tielo",
                      "xmmd vdd 0 ck mmd_out plo mlo mmd_mo tspc23",
                      "xdiv2 vdd 0 ckb dq dqb div2", "cdq dq 0 25f", "cdqb dqb 0 25f"])


def deck(header, netlists, parent, subckts, vdd, pairs, holds, cells):
    first = holds[0]
    band_steps = [(0.0, first["band"], 0.05)] + [(h["start"], h["band"], 0.05) for h in holds]
    vctrl_steps = [(0.0, first["vctrl"], 0.0)] + [(h["start"], h["vctrl"], h["ramp"]) for h in holds]
    supply_steps = [(0.0, first["supply"], 0.0)] + [(h["start"], h["supply"], h["ramp"]) for h in holds]
    vtrack_steps = [(0.0, first["vtrack"], 0.0)] + [(h["start"], h["vtrack"], h["ramp"]) for h in holds]
    sources = [f"vdd vdd 0 {vdd:.5g}", f"vdd_osc vdd_osc 0 {pwl(supply_steps)}"]
    for k in range(4):
        # kit inverter from a source, so the source carries the inverse bit
        inverse = [(t, vdd * (1 - ((band >> k) & 1)), edge) for t, band, edge in band_steps]
        sources.append(f"vbin{k} bin{k} 0 {pwl(inverse)}")
        sources.append(f"xband{k} band{k} bin{k} vdd 0 sg13g2_inv_1")
    sources.append(f"venin enin 0 pwl(0 0 {T_EN}n 0 {T_EN + 0.05}n {vdd:.5g})")
    sources.append("xen en enin vdd 0 sg13g2_buf_4")
    sources.append(f"vctrl vctrl 0 {pwl(vctrl_steps)}")
    sources.append(f"vtrack vtrack 0 {pwl(vtrack_steps)}")
    nodes = sorted({n for pair in pairs for n in pair if n != "0"} | {"xvco.g_p", "xvco.g_n", "xvco.vbias"})
    measures = []
    for index, (a, b) in enumerate(pairs):
        measures.append(f"let s{index} = vecmax(abs({vexpr(a, b)}))")
        measures.append(f"echo STRESS {index} $&s{index}")
    t_end = holds[-1]["end"]
    return f"""* bank
.include {header}
.include {kit_paths()['stdcells']}
{chr(10).join(f".include {path}" for path in netlists)}
.include {parent}
{load_lines(subckts, cells)}
xbias vdd 0 en ib_cp ib ib_cml ib_track bias_cgm
* consumers' diodes on the unused outputs
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdtrack ib_track ib_track 0 0 sg13_lv_nmos w=2u l=1u ng=1
xvco {' '.join(vco_nodes(subckts))} vco
{chr(10).join(sources)}
.control
set num_threads=1
set numdgt=16
set wr_singlescale
option method=trap
save {' '.join(f'v({n})' for n in nodes)} i(vctrl) i(vdd_osc)
tran 1p {t_end:.1f}n 0 {MAX_STEP}
let vdiff = v(xvco.g_p)-v(xvco.g_n)
let ictrl = i(vctrl)
let idd = i(vdd_osc)
let vbias = v(xvco.vbias)
wrdata tran.dat vdiff ictrl idd vbias
{chr(10).join(measures)}
echo RUN DONE
.endc
.end
"""


def read_tran(path):
    """The deck's wrdata file, time and four vectors, with repeated time points dropped."""
    table = np.loadtxt(path, dtype=float, ndmin=2)
    if table.shape[1] != 5 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: not five finite columns")
    return single_times(dict(zip(["time", "vdiff", "ictrl", "idd", "vbias"], table.T)))


def single_times(data):
    """Drops repeated time points, which ngspice can accept at a breakpoint; time must not go back."""
    step = np.diff(data["time"])
    if np.any(step < 0):
        raise ValueError("time goes back")
    keep = np.concatenate([[True], step > 0])
    return {name: vector[keep] for name, vector in data.items()}


def simulate(folder, name, text, pairs):
    """Runs one deck, returns its waveforms, the stress of each pair and the CPU minutes."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log, minutes = run(folder, name, text)
        data = read_tran(folder / "tran.dat")
    except (SimulationError, ValueError, OSError) as error:
        fail(f"{name}: {error}")
    stress = {int(i): float(s) for i, s in re.findall(r"(?m)^STRESS (\d+) (\S+)\s*$", log)}
    if len(stress) != len(pairs) or not all(math.isfinite(s) for s in stress.values()):
        fail(f"{name}: stress measurement incomplete")
    return data, stress, minutes


def read_holds(name, data, holds):
    """Frequency, final swing, settling, vbias drift, supply power and vctrl charge of each hold.

    A hold whose tank stops or whose envelope has not settled gets a problem. A stopped tank fails the bench at its
    end, and unsettled holds are counted.
    """
    t, v = data["time"], data["vdiff"]
    try:
        edges = crossings(t, v, 0.0, edge="rise")
        starts, ends, swing = envelope(t, v)
    except ValueError as error:
        fail(f"{name}: {error}")
    results = []
    for h in holds:
        t0, t1 = h["start"] * 1e-9, h["end"] * 1e-9
        m0 = t1 - T_MEASURE * 1e-9
        where = (f"{name}, {h['kind']} hold to band {h['band']} at {h['vctrl']:.3f} V, "
                 f"{h['start']:.1f} to {h['end']:.1f} ns")
        problem = None
        # the tank must not stop after the change
        t_first = t0 + (h["ramp"] if h["kind"] != "enable" else 0.0) * 1e-9
        if h["kind"] != "enable" and longest_gap(edges, t_first, t1) > 1e-9:
            problem = f"{STOPPED} in the {where}"
        try:
            settle, final = settle_time(starts, ends, swing, t0, t1, m0)
            f = frequency(edges, m0, t1)
            f_before = frequency(edges, m0 - T_MEASURE * 1e-9, m0)
            f_earlier = frequency(edges, m0 - T_FQUIET * 1e-9, t1 - T_FQUIET * 1e-9)
            slope = drift(t, data["vbias"], t1 - 2 * T_MEASURE * 1e-9, t1)
            power = -float(np.mean(data["idd"][(t >= m0) & (t <= t1)])) * h["supply"]
            q = -charge(t, data["ictrl"], t0 - 0.5e-9, t1)
        except ValueError as error:
            fail(f"{where}: {error}")
        if problem is None and (t1 - t0) - settle < T_QUIET * 1e-9:
            problem = (f"envelope not within {SETTLE * 100:.0f} % of its final value for the last {T_QUIET:.0f} ns of"
                       f" the {where}, settles {settle * 1e9:.1f} ns after the change")
        results.append(dict(h, f=f, f_step=f - f_before, f_move=f - f_earlier, swing=final, settle=settle,
                            drift=slope, power=power, charge=q, problem=problem))
    return results


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def reading_rows(readings):
    return [[r["band"], f"{r['vctrl']:.4f}", f"{r['supply']:.3f}", f"{r['vtrack']:.4f}", f"{r['f'] / 1e9:.5f}",
             f"{r['f_step'] / 1e6:.3f}", f"{r['f_move'] / 1e6:.3f}", f"{r['swing']:.4f}", f"{r['settle'] * 1e9:.2f}",
             "no" if r["problem"] else "yes", f"{r['drift'] * 1e-6:.4f}", f"{r['power'] * 1e3:.3f}", r["kind"],
             r["run"], f"{r['start']:.1f}"]
            for r in readings]


# f_change_mhz: the frequency's change from the 2.5 ns before the reading's window, f_move_mhz from the window
# T_FQUIET before it
READING_HEADER = ["band", "vctrl_v", "vdd_osc_v", "vtrack_v", "f_ghz", "f_change_mhz", "f_move_mhz", "swing_v",
                  "settle_ns", "settled", "vbias_drift_v_us", "supply_mw", "hold", "run", "start_ns"]


def curve(readings, band, supply, levels=VCTRL):
    points = {r["vctrl"]: r["f"] for r in readings
              if r["band"] == band and abs(r["supply"] - supply) < 1e-6
              and r["kind"] in ("enable", "band", "vctrl", "supply")}
    if sorted(points) != levels:
        fail(f"band {band} at vdd_osc {supply:.3f} V read at {sorted(points)}, not at {levels}")
    return [points[level] for level in levels]


def least_overlap(curves):
    """Least overlap of adjacent bands in percent of their mean step."""
    overlaps = []
    for band in range(BANDS - 1):
        upper, lower = np.array(curves[band]), np.array(curves[band + 1])
        step = float(np.mean(upper - lower))
        # a band that is not below its neighbour breaks the search, and counts as no overlap at all
        overlaps.append(100.0 * (lower.max() - upper.min()) / step if step > 0 else -100.0)
    return min(overlaps)


def tracking_figures(readings, vdd):
    """Kv1 at vmid and Kv2 at vtrack's centre in Hz/V, their ratio, and the tracking curve's reach below and above
    its frequency at the centre in Hz, from the tracking run's readings."""
    centre = vdd / 2
    fine = [(r["vctrl"], r["f"]) for r in readings if abs(r["vtrack"] - centre) < 1e-9]
    track = [(r["vtrack"], r["f"]) for r in readings if abs(r["vctrl"] - VMID) < 1e-9]
    for name, points, levels in (("fine", fine, fine_levels()), ("tracking", track, track_levels(vdd))):
        read = sorted(v for v, _ in points)
        if len(read) != len(levels) or not np.allclose(read, levels, rtol=0, atol=1e-9):
            raise ValueError(f"{name} curve read at {', '.join(f'{v:.3f}' for v in read)} V, "
                             f"not at {', '.join(f'{v:.3f}' for v in levels)} V")
    fine_v, fine_f = zip(*sorted(fine))
    track_v, track_f = zip(*sorted(track))
    kv1 = slope_at(fine_v, fine_f, VMID)
    if kv1 == 0:
        raise ValueError("no fine slope at vmid")
    kv2 = slope_at(track_v, track_f, centre)
    below, above = reach(track_v, track_f, centre)
    return dict(kv1=kv1, kv2=kv2, ratio=kv2 / kv1, below=below, above=above,
                f_centre=value_at(track_v, track_f, centre))


def run_readings(name, data, holds, repeated_band):
    """The readings of one sweep run, named by it."""
    results = read_holds(name, data, holds)
    if repeated_band is not None:
        # the first band of a later sweep run was read in the run before; its holds end at the first change
        first_change = next(i for i, h in enumerate(holds) if h["kind"] != "enable" and h["band"] != repeated_band)
        results = results[first_change:]
    for r in results:
        r["run"] = name
    return results


def setting(schematics=()):
    """Netlists, folder, supply and the oscillator's subcircuits with their device pairs, from signoff's variables.
    Cells named in schematics come from their schematics beside signoff's netlist."""
    header = env("SIGNOFF_HEADER")
    netlists = [Path(env("SIGNOFF_NETLIST"))] + [ROOT / "circuits" / f"{cell}.spice" for cell in schematics]
    directory = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    parent = ROOT / "circuits" / "vco.spice"
    for path in (Path(header), *netlists, parent, *kit_paths().values()):
        if not path.exists():
            fail(f"missing {path}")
    subckts = read_subckts(*(path.read_text() for path in netlists), parent.read_text())
    return header, netlists, directory, vdd, parent, subckts, stress_pairs(subckts)


def main():
    header, netlists, directory, vdd, parent, subckts, pairs = setting()
    pair_list = sorted(pairs)
    stress = np.zeros(len(pair_list))
    stress_run = [""] * len(pair_list)
    minutes = {}
    run_stress_max = {}
    readings = []
    tracking = []

    def simulated(name, holds, cells=False):
        return simulate(directory / name, name,
                        deck(header, netlists, parent, subckts, vdd, pair_list, holds, cells), pair_list)

    def one_run(name, holds, result, repeated_band=None, into=readings):
        data, run_stress, cpu = result
        minutes[name] = cpu
        run_stress_max[name] = max(run_stress.values())
        for index, value in run_stress.items():
            if value > stress[index]:
                stress[index] = value
                stress_run[index] = name
        results = run_readings(name, data, holds, repeated_band)
        into.extend(results)
        return results

    schedules = sweep_schedules(vdd)
    with ThreadPoolExecutor(len(schedules)) as pool:
        results = list(pool.map(lambda schedule: simulated(*schedule[:2]), schedules))
    for (name, holds, repeated_band), result in zip(schedules, results):
        one_run(name, holds, result, repeated_band)

    nominal = [r for r in readings if abs(r["supply"] - vdd) < 1e-6 and r["kind"] in ("enable", "band", "vctrl")]
    write_csv(directory / "tuning.csv", READING_HEADER,
              reading_rows(sorted(nominal, key=lambda r: (r["band"], r["vctrl"]))))
    curves = {band: curve(readings, band, vdd) for band in range(BANDS)}

    # vctrl's source charges only the varactors, so the charge of each step, taken until the swing has settled,
    # over its size is their load in oscillation. This is the charge over a ramp across the window in four
    # steps, not an AC analysis, which would see no oscillation.
    load = {}
    for band in range(BANDS):
        steps = [(r["charge"], r["vctrl"] - previous["vctrl"]) for previous, r in zip(readings, readings[1:])
                 if r["kind"] == "vctrl" and r["band"] == band and abs(r["supply"] - vdd) < 1e-6
                 and previous["run"] == r["run"]]
        if len(steps) != len(VCTRL) - 1:
            fail(f"band {band} has {len(steps)} vctrl steps at vdd")
        load[band] = sum(q for q, _ in steps) / sum(dv for _, dv in steps)

    kvco, lock = {}, {}
    for band in range(BANDS):
        try:
            lock[band], kvco[band] = local_slope(VCTRL, curves[band], F_LOCK)
        except ValueError as error:
            fail(f"band {band}: {error}")

    # pushing in band 8 at its lock point, or else in the band nearest 3.0 GHz at vdd/2 that reaches it
    at_half = {b: value_at(VCTRL, curves[b], vdd / 2) for b in range(BANDS) if math.isfinite(lock[b])}
    if math.isfinite(lock[PUSH_BAND]):
        push_band = PUSH_BAND
    elif at_half:
        push_band = min(at_half, key=lambda b: abs(at_half[b] - F_LOCK))
    else:
        # The bank's own figures still print, and fail their rows.
        push_band = None
        print("bank: no band reaches 3.0 GHz, so pushing is not measured", file=sys.stderr)
    if push_band is not None:
        # the lock run with the dividers' cells, the tracking run beside it with their loads as capacitors
        lock_holds = lock_schedule(push_band, lock[push_band], vdd)
        tracking_holds = tracking_schedule(push_band, vdd)
        with ThreadPoolExecutor(2) as pool:
            lock_result = pool.submit(simulated, "lock", lock_holds, True)
            tracking_result = pool.submit(simulated, "tracking", tracking_holds)
            lock_result, tracking_result = lock_result.result(), tracking_result.result()
        f_centre, f_plus, f_minus = [r["f"] for r in one_run("lock", lock_holds, lock_result)]
        pushing = (f_plus - f_minus) / (2 * PUSH_V)
        write_csv(directory / "pushing.csv", READING_HEADER,
                  reading_rows([r for r in readings if r["band"] == push_band and all(r is not n for n in nominal)]))
        one_run("tracking", tracking_holds, tracking_result, into=tracking)
        write_csv(directory / "tracking.csv", READING_HEADER, reading_rows(tracking))
        try:
            paths = tracking_figures(tracking, vdd)
            fine_below, fine_above = reach(VCTRL, curves[push_band], VMID)
        except ValueError as error:
            fail(f"tracking run: {error}")
        track_unsettled = [r for r in tracking if r["kind"] == "track" and abs(r["f_move"]) > F_SETTLE]

    f_low = min(curves[BANDS - 1])
    f_high = max(curves[0])
    changes = [r for r in readings if r["kind"] in ("band", "jump")]
    settle = max(changes, key=lambda r: r["settle"])
    jump = next(r for r in readings if r["kind"] == "jump")

    write_csv(directory / "bands.csv", ["band", "kvco_mhz_v", "slope_at_v", "vctrl_lock_v", "vctrl_load_pf"],
              [[b, f"{kvco[b] / 1e6:.1f}",
                f"{lock[b]:.4f}" if math.isfinite(lock[b]) else (VCTRL[-1] if curves[b][-1] < F_LOCK else VCTRL[0]),
                f"{lock[b]:.4f}" if math.isfinite(lock[b]) else "", f"{load[b] * 1e12:.4f}"] for b in range(BANDS)])
    write_csv(directory / "stress.csv", ["node_a", "node_b", "device", "max_v", "run"],
              [[*pair_list[i], pairs[pair_list[i]], f"{stress[i]:.4f}", stress_run[i]] for i in np.argsort(-stress)])
    worst = int(np.argmax(stress))
    a, b = pair_list[worst]
    lines = [f"worst stress {stress[worst]:.4f} V between {a} and {b} ({pairs[(a, b)]}) in run {stress_run[worst]}",
             f"longest settling {settle['settle'] * 1e9:.1f} ns, {settle['kind']} change to band {settle['band']} at "
             f"{settle['vctrl']:.2f} V, {settle['start']:.1f} ns into run {settle['run']}",
             f"lock point of band {push_band} {lock[push_band]:.4f} V, {f_centre / 1e9:.5f} GHz there at vdd, "
             f"{f_plus / 1e9:.5f} GHz at vdd_osc + {PUSH_V * 1e3:.0f} mV, "
             f"{f_minus / 1e9:.5f} GHz at - {PUSH_V * 1e3:.0f} mV" if push_band is not None
             else "no band reaches 3.0 GHz, so no lock run and no pushing",
             f"band 0 at {VCTRL[-1]} V after the jump from band 15 at {VCTRL[0]} V {jump['f'] / 1e9:.5f} GHz, "
             f"{curves[0][-1] / 1e9:.5f} GHz in the sweep"]
    if push_band is not None:
        lines += [f"tracking run in band {push_band}, {paths['f_centre'] / 1e9:.5f} GHz at vctrl {VMID} V and vtrack "
                  f"{vdd / 2:.3f} V, Kv1 {paths['kv1'] / 1e6:.1f} MHz/V, Kv2 {paths['kv2'] / 1e6:.1f} MHz/V, reach "
                  f"{paths['below'] / 1e6:.2f} MHz below and {paths['above'] / 1e6:.2f} MHz above, stress "
                  f"{run_stress_max['tracking']:.4f} V"]
        lines += [f"frequency moved {r['f_move'] / 1e6:.3f} MHz over the last {T_FQUIET:.0f} ns of the tracking hold "
                  f"at vtrack {r['vtrack']:.3f} V, {r['start']:.1f} ns into the run" for r in track_unsettled]
    lines += [f"run {name} {cpu:.2f} CPU minutes" for name, cpu in minutes.items()]
    problems = [r["problem"] for r in readings + tracking if r["problem"]]
    (directory / "summary.txt").write_text("\n".join(lines + problems) + "\n")
    stopped = [problem for problem in problems if problem.startswith(STOPPED)]
    if stopped:
        fail(f"{len(stopped)} holds with the tank stopped, the first: {stopped[0]}; "
             f"all in {directory / 'summary.txt'}")

    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_pct = {least_overlap(curves):.1f}")
    print(f"stress_v = {stress[worst]:.4f}")
    print(f"settle_ns = {settle['settle'] * 1e9:.1f}")
    print(f"unsettled_holds = {len(problems) - len(stopped)}")
    if push_band is not None:
        print(f"pushing_mhz_v = {pushing / 1e6:.1f}")
        print(f"lock_offset_mhz = {(f_centre - F_LOCK) / 1e6:.2f}")
    print(f"vbias_drift_v_us = {max(abs(r['drift']) for r in readings + tracking) * 1e-6:.3f}")
    for band in range(BANDS):
        print(f"kvco_b{band}_mhz_v = {kvco[band] / 1e6:.1f}")
    if push_band is not None:
        print(f"vctrl_load_pf = {load[push_band] * 1e12:.3f}")
        print(f"kv1_vmid_mhz_v = {paths['kv1'] / 1e6:.1f}")
        print(f"kv2_mhz_v = {paths['kv2'] / 1e6:.1f}")
        print(f"gain_ratio = {paths['ratio']:.3f}")
        print(f"track_below_mhz = {paths['below'] / 1e6:.2f}")
        print(f"track_above_mhz = {paths['above'] / 1e6:.2f}")
        print(f"fine_below_mhz = {fine_below / 1e6:.2f}")
        print(f"fine_above_mhz = {fine_above / 1e6:.2f}")
        print(f"stress_track_v = {run_stress_max['tracking']:.4f}")
        print(f"track_unsettled_holds = {len(track_unsettled)}")


# ends mode

# the bank's f_low and f_high: the lowest band at the bottom of the window, the highest band at the top
END_READINGS = {"low": (BANDS - 1, VCTRL[0]), "high": (0, VCTRL[-1])}


def end_reading(name, band, vctrl):
    """One band at one vctrl, read at the end of the sweep's enable hold from its own deck; the reading and the CPU
    minutes."""
    header, netlists, directory, vdd, parent, subckts, pairs = setting()
    pairs = sorted(pairs)
    holds = [hold("enable", T_EN, T_START, band, vctrl, vdd, vdd / 2)]
    data, _, minutes = simulate(directory / name, name,
                                deck(header, netlists, parent, subckts, vdd, pairs, holds, False), pairs)
    return read_holds(name, data, holds)[0], minutes


def ends():
    """Only the two readings of the sweep that decide the bank's coverage."""
    with ThreadPoolExecutor(len(END_READINGS)) as pool:
        results = dict(zip(END_READINGS, pool.map(lambda item: end_reading(item[0], *item[1]),
                                                   END_READINGS.items())))
    for reading, minutes in results.values():
        print(f"band {reading['band']} at {reading['vctrl']} V: {reading['f'] / 1e9:.5f} GHz, swing "
              f"{reading['swing']:.4f} V, settled {reading['settle'] * 1e9:.1f} ns after enable, "
              f"{minutes:.2f} CPU minutes", file=sys.stderr)
    problems = [reading["problem"] for reading, _ in results.values() if reading["problem"]]
    for problem in problems:
        print(f"bank: {problem}", file=sys.stderr)
    print(f"f_low_ghz = {results['low'][0]['f'] / 1e9:.4f}")
    print(f"f_high_ghz = {results['high'][0]['f'] / 1e9:.4f}")
    print(f"swing_low_v = {results['low'][0]['swing']:.4f}")
    print(f"swing_high_v = {results['high'][0]['swing']:.4f}")
    print(f"unsettled_holds = {len(problems)}")


# core mode

CORE_VCTRL = [VCTRL[0], VCTRL[-1]]
CORE_SCHEMATICS = ("coil_pi", "vco_amp", "vco_buf", "bias_cgm")


def core():
    """The sweep's two runs at the ends of the window, on the drawn core; the least overlap of adjacent bands."""
    # The whole clock generator's sign-off runs beside this one, and its runs go first.
    ngspice.QUEUE_CLASS = 2
    header, netlists, directory, vdd, parent, subckts, pairs = setting(CORE_SCHEMATICS)
    if "vco_core" not in read_subckts(netlists[0].read_text()):
        fail(f"no vco_core in {netlists[0]}")
    pair_list = sorted(pairs)
    schedules = sweep_schedules(vdd, CORE_VCTRL, jump=False)
    with ThreadPoolExecutor(len(schedules)) as pool:
        results = list(pool.map(lambda schedule: simulate(
            directory / schedule[0], schedule[0],
            deck(header, netlists, parent, subckts, vdd, pair_list, schedule[1], False), pair_list), schedules))
    readings, lines = [], []
    for (name, holds, repeated_band), (data, _, minutes) in zip(schedules, results):
        readings.extend(run_readings(name, data, holds, repeated_band))
        lines.append(f"run {name} {minutes:.2f} CPU minutes")
    write_csv(directory / "tuning.csv", READING_HEADER,
              reading_rows(sorted(readings, key=lambda r: (r["band"], r["vctrl"]))))
    problems = [r["problem"] for r in readings if r["problem"]]
    (directory / "summary.txt").write_text("\n".join(lines + problems) + "\n")
    stopped = [problem for problem in problems if problem.startswith(STOPPED)]
    if stopped:
        fail(f"{len(stopped)} holds with the tank stopped, the first: {stopped[0]}")
    curves = {band: curve(readings, band, vdd, CORE_VCTRL) for band in range(BANDS)}
    print(f"core: band 15 at {CORE_VCTRL[0]} V {curves[BANDS - 1][0] / 1e9:.4f} GHz, band 0 at {CORE_VCTRL[-1]} V "
          f"{curves[0][-1] / 1e9:.4f} GHz, {len(problems)} holds unsettled", file=sys.stderr)
    print(f"overlap_pct = {least_overlap(curves):.1f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["ends"]:
        ends()
    elif sys.argv[1:] == ["core"]:
        core()
    elif sys.argv[1:]:
        fail(f"unknown mode {' '.join(sys.argv[1:])}, the modes are the default, 'ends' and 'core'")
    else:
        main()
