"""Oscillator bank bench: tuning curves of all 16 bands, Kvco, vctrl load and device stress, from enable.

One transient runs from enable through every band at both ends of the vctrl window and a final jump across
all bits. vctrl crosses the window once by a slow ramp and the band moves one bit at a time. Each frequency
comes from zero crossings of the differential gate voltage at the end of a hold, beside the rate at which
vbias still moves there. Stress is the largest voltage between any two terminals of any MOS device of
vco_core, vco_amp and vco_buf over the whole run.
"""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import crossings  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

BANDS = 16
VCTRL = [0.3, 0.9]
F_LOCK = 3.0e9
# one bit flips at each band change, and the MSB only once a sweep
ORDER = [8, 9, 11, 10, 14, 15, 13, 12, 4, 5, 7, 6, 2, 3, 1, 0]

# schedule in ns
T_EN = 20.0
# the amplitude has settled about 260 ns after enable at tt
T_START = 260.0
# after a band change by the highest bit that flipped, three bias time constants and the amplitude's recovery
SETTLE_BIT = {0: 12.0, 1: 15.0, 2: 20.0, 3: 35.0}
# At fixed vbias the swing moves 1.5 to 3 times across the vctrl window and the amplitude limit needs
# about 100 ns to follow, so vctrl crosses the window once, slowly, and the bands are swept at each end.
T_RAMP_FIRST = 20.0
T_SETTLE_FIRST = 20.0
T_RAMP = 60.0
T_SETTLE = 40.0
T_MEASURE = 2.5
T_JUMP = 25.0
# the swing after the jump still grows 25 ns later, and the stress must see its peak
T_HOLD = 45.0
MAX_STEP = 6.7e-12

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
OSCILLATOR_CELLS = ("vco_core", "vco_amp", "vco_buf")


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


def stress_pairs(netlist_text, parent_text):
    subckts = read_subckts(netlist_text, parent_text)
    for cell in ("vco",) + OSCILLATOR_CELLS:
        if cell not in subckts:
            fail(f"no subcircuit {cell}")
    top = ["vdd", "0", "en", "vctrl", "band0", "band1", "band2", "band3", "ib", "ck", "ckb"]
    devices = []
    flatten(subckts, "vco", top, "xvco", None, devices)
    devices = [d for d in devices if d[1] in OSCILLATOR_CELLS]
    if not any(d[1] == "vco_core" for d in devices):
        fail("no MOS device found in vco_core")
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


# schedule

def schedule(vdd):
    """Segments of the transient: dicts with start, band, vctrl, its ramp and the measure window, times in ns."""
    segments = []
    t = T_EN + T_START
    band_now, vctrl_now = ORDER[0], vdd / 2

    def add(band, vctrl, ramp, settle, measure=True, **extra):
        nonlocal t, band_now, vctrl_now
        segments.append(dict(start=t, band=band, vctrl=vctrl, ramp=ramp, m0=t + settle if measure else None,
                             m1=t + settle + T_MEASURE if measure else None, **extra))
        t += settle + T_MEASURE
        band_now, vctrl_now = band, vctrl

    def sweep(order, vctrl):
        for band in order:
            if band != band_now:
                if bin(band ^ band_now).count("1") != 1:
                    fail(f"band {band_now} to {band} flips more than one bit")
                add(band, vctrl, 0.0, SETTLE_BIT[(band ^ band_now).bit_length() - 1])

    # from the hold value to the high end, every band, then one slow ramp to the low end and every band back
    add(ORDER[0], VCTRL[-1], T_RAMP_FIRST, T_RAMP_FIRST + T_SETTLE_FIRST)
    sweep(ORDER, VCTRL[-1])
    add(ORDER[-1], VCTRL[0], T_RAMP, T_RAMP + T_SETTLE, step_from=VCTRL[-1])
    sweep(ORDER[::-1], VCTRL[0])
    # every bit at once, lowest band at the low end to the highest band at the high end
    add(BANDS - 1, VCTRL[0], 0.0, T_JUMP - T_MEASURE, measure=False)
    add(0, VCTRL[-1], 1.0, T_HOLD - T_MEASURE, jump=True)
    return segments, t


def pwl(points):
    """PWL text from (time_ns, value, edge_ns) changes."""
    out = [(0.0, points[0][1])]
    for t, value, edge in points[1:]:
        if value != out[-1][1]:
            out.append((t, out[-1][1]))
            out.append((t + edge, value))
    return "pwl(" + " ".join(f"{t:.3f}n {v:.4g}" for t, v in out) + ")"


def common(header, netlist, parent, loads, vdd):
    return f"""* bank
.include {header}
.include {STDCELLS}
.include {netlist}
.include {parent}
{loads}
vdd vdd 0 {{vdd}}
xbias vdd 0 en ib_cp ib ib_cml bias_cgm
* consumers' diodes on the unused outputs
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=1u ng=1
xvco vdd 0 en vctrl band0 band1 band2 band3 ib ck ckb vco
"""


def load_lines(netlist_text):
    """Next stages on ck and ckb: the mmd's first cell and div2."""
    have = {m.lower() for m in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}
    for cell in ("div2", "tspc23"):
        if cell not in have:
            fail(f"no subcircuit {cell} in the netlist")
    return "\n".join(["xtie_p plo vdd 0 sg13g2_tielo", "xtie_m mlo vdd 0 sg13g2_tielo",
                      "xmmd vdd 0 ck mmd_out plo mlo mmd_mo tspc23",
                      "xdiv2 vdd 0 ckb dq dqb div2", "cdq dq 0 25f", "cdqb dqb 0 25f"])


def tran_deck(base, vdd, pairs, segments, t_end):
    band_steps = [(0.0, ORDER[0])] + [(seg["start"], seg["band"]) for seg in segments]
    vctrl_steps = [(0.0, vdd / 2, 0.0)] + [(seg["start"], seg["vctrl"], seg["ramp"]) for seg in segments]
    sources = []
    for k in range(4):
        # kit inverter from a source, so the source carries the inverse bit
        inverse = [(t, vdd * (1 - ((band >> k) & 1)), 0.05) for t, band in band_steps]
        sources.append(f"vbin{k} bin{k} 0 {pwl(inverse)}")
        sources.append(f"xband{k} band{k} bin{k} vdd 0 sg13g2_inv_1")
    sources.append(f"venin enin 0 pwl(0 0 {T_EN}n 0 {T_EN + 0.05}n {vdd})")
    sources.append("xen en enin vdd 0 sg13g2_buf_4")
    sources.append(f"vctrl vctrl 0 {pwl(vctrl_steps)}")
    nodes = sorted({n for pair in pairs for n in pair if n != "0"} | {"xvco.g_p", "xvco.g_n", "xvco.vbias", "vctrl"})
    measures = []
    for index, (a, b) in enumerate(pairs):
        measures.append(f"let s{index} = vecmax(abs({vexpr(a, b)}))")
        measures.append(f"echo STRESS {index} $&s{index}")
    return base + "\n".join(sources) + f"""
.control
set num_threads=1
set numdgt=12
set wr_singlescale
option method=trap
save {' '.join(f'v({n})' for n in nodes)} i(vctrl) i(vdd)
tran 1p {t_end:.1f}n 0 {MAX_STEP}
let vdiff = v(xvco.g_p)-v(xvco.g_n)
let ictrl = i(vctrl)
let idd = i(vdd)
let vbias = v(xvco.vbias)
wrdata tran.dat vdiff ictrl idd vbias
{chr(10).join(measures)}
echo DONE
.endc
.end
"""


def run(deck_text, name, directory):
    deck = directory / f"{name}.sp"
    deck.write_text(deck_text)
    log = directory / f"{name}.log"
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        fail(f"ngspice {name} exited with {result.returncode}, see {log}")
    for pattern in (r"(?im)^\s*error", r"(?i)timestep too small", r"(?i)singular matrix", r"(?i)aborted"):
        if re.search(pattern, text):
            fail(f"ngspice {name} reported an error, see {log}")
    if not re.search(r"(?m)^DONE", text):
        fail(f"ngspice {name} did not finish, see {log}")
    return text


def window(t, t0, t1):
    return (t >= t0) & (t <= t1)


def frequency(t, v, t0, t1):
    edges = crossings(t, v, 0.0, edge="rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 6:
        fail(f"only {len(edges)} cycles between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def drift(t, v, t0, t1):
    """Slope of a least-squares line through v over the window, V/s."""
    inside = window(t, t0, t1)
    if np.count_nonzero(inside) < 10:
        fail(f"too few points between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    return float(np.polyfit(t[inside] - t0, v[inside], 1)[0])


def charge(t, i, t0, t1):
    inside = window(t, t0, t1)
    ti, ii = t[inside], i[inside]
    return float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(ti)))


def kvco_and_lock(fs):
    """Slope at the 3.0 GHz lock point if the band reaches it, else across the window; lock vctrl or nan."""
    v = np.array(VCTRL)
    f = np.array(fs)
    if np.all(np.diff(f) > 0) and f[0] <= F_LOCK <= f[-1]:
        k = int(np.clip(np.searchsorted(f, F_LOCK), 1, len(f) - 1))
        slope = (f[k] - f[k - 1]) / (v[k] - v[k - 1])
        return slope, v[k - 1] + (F_LOCK - f[k - 1]) / slope
    return (f[-1] - f[0]) / (v[-1] - v[0]), math.nan


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    directory = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    parent = ROOT / "circuits" / "vco.spice"
    for path in (Path(header), Path(netlist), parent, STDCELLS, SPICEINIT):
        if not path.exists():
            fail(f"missing {path}")
    if shutil.which("ngspice") is None:
        fail("ngspice not found")
    shutil.copy(SPICEINIT, directory / ".spiceinit")

    netlist_text = Path(netlist).read_text()
    pairs = stress_pairs(netlist_text, parent.read_text())
    pair_list = sorted(pairs)
    base = common(header, netlist, parent, load_lines(netlist_text), vdd)

    segments, t_end = schedule(vdd)
    text = run(tran_deck(base, vdd, pair_list, segments, t_end), "tran", directory)
    stress = {int(index): float(value) for index, value in re.findall(r"(?m)^STRESS (\d+) (\S+)", text)}
    if len(stress) != len(pair_list) or not all(math.isfinite(s) for s in stress.values()):
        fail("stress measurement incomplete")
    worst = max(stress, key=stress.get)
    with open(directory / "stress.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node_a", "node_b", "device", "max_v"])
        for index in sorted(stress, key=stress.get, reverse=True):
            a, b = pair_list[index]
            writer.writerow([a, b, pairs[(a, b)], f"{stress[index]:.4f}"])

    data = read_wrdata(directory / "tran.dat", names=["vdiff", "ictrl", "idd", "vbias"])
    t, v, ictrl, idd, vbias = data["time"], data["vdiff"], data["ictrl"], data["idd"], data["vbias"]
    curves, supply, drifts = {}, {}, {}
    load = math.nan
    jump_f = math.nan
    for seg in segments:
        if seg["m0"] is None:
            continue
        t0, t1 = seg["m0"] * 1e-9, seg["m1"] * 1e-9
        f = frequency(t, v, t0, t1)
        if seg.get("jump"):
            jump_f = f
            continue
        curves.setdefault(seg["band"], {})[seg["vctrl"]] = f
        # vbias over the last two windows tells whether the amplitude limit has settled
        drifts.setdefault(seg["band"], []).append(abs(drift(t, vbias, t1 - 2 * T_MEASURE * 1e-9, t1)))
        supply.setdefault(seg["band"], []).append(-float(np.mean(idd[window(t, t0, t1)])) * vdd)
        if seg.get("step_from") is not None:
            # vctrl's source charges only the varactors, so charge over the ramp is their load in oscillation.
            # An AC analysis at the operating point sees no oscillation, the amplitude limit at its end and
            # the varactors far from their bias in oscillation.
            step = seg["vctrl"] - seg["step_from"]
            q = -charge(t, ictrl, seg["start"] * 1e-9 - 0.5e-9, t1)
            load = q / step
    if not math.isfinite(load):
        fail("no vctrl load measured")
    if sorted(curves) != list(range(BANDS)) or any(len(c) != len(VCTRL) for c in curves.values()):
        fail("tuning curves incomplete")
    curves = {band: [curves[band][vctrl] for vctrl in VCTRL] for band in curves}

    f_low = min(curves[BANDS - 1])
    f_high = max(curves[0])
    overlaps = []
    for band in range(BANDS - 1):
        upper, lower = np.array(curves[band]), np.array(curves[band + 1])
        step = float(np.mean(upper - lower))
        # a band that is not below its neighbour breaks the search, and counts as no overlap at all
        overlaps.append(100.0 * (lower.max() - upper.min()) / step if step > 0 else -100.0)

    rows = []
    kvco = {}
    for band in range(BANDS):
        slope, lock = kvco_and_lock(curves[band])
        kvco[band] = slope
        rows.append([band] + [f"{f / 1e9:.5f}" for f in curves[band]] +
                    [f"{slope / 1e6:.1f}", "" if math.isnan(lock) else f"{lock:.3f}",
                     f"{max(supply[band]) * 1e3:.2f}",
                     f"{max(drifts[band]) * 1e-6:.3f}"])
    with open(directory / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"f_ghz_{v}" for v in VCTRL] +
                        ["kvco_mhz_v", "vctrl_lock", "supply_mw", "vbias_drift_v_us"])
        writer.writerows(rows)
    a, b = pair_list[worst]
    (directory / "summary.txt").write_text(
        f"worst stress {stress[worst]:.4f} V between {a} and {b} ({pairs[(a, b)]})\n"
        f"band 0 at the high end after the jump from band 15 at the low end {jump_f / 1e9:.5f} GHz\n")

    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.1f}")
    print(f"stress_v = {stress[worst]:.4f}")
    print(f"vbias_drift_v_us = {max(max(d) for d in drifts.values()) * 1e-6:.3f}")
    for band in range(BANDS):
        print(f"kvco_b{band}_mhz_v = {kvco[band] / 1e6:.1f}")
    print(f"vctrl_load_pf = {load * 1e12:.3f}")


if __name__ == "__main__":
    main()
