"""Phase noise estimates of the oscillator and of the reference and divider edges.

ngspice has no periodic noise analysis and its devices are silent in transient. The oscillator's phase noise
is therefore estimated from two parts. Charge kicks in a transient give the impulse sensitivity function (ISF)
of the gate and source nodes. `.noise` with those nodes held at the cycle's voltages gives the short-circuit
noise current into each node at several phases of the cycle. The two combine by Hajimiri's formula. The edge
floors come from `.noise` at the switching point divided by the slew. Every figure here is an estimate.

A kick also moves the amplitude, and this core's frequency follows its amplitude, so the phase keeps moving
for tens of nanoseconds after each kick while the amplitude loop settles. The ISF is the phase shift once
that has died out, read from a fit of the kicks' joint response. Kicks are
differential, so common-mode noise at the centre tap, which moves the amplitude loop and through it the
frequency, is not in these figures.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import edges, isf, spice

from .context import ROOT, BenchError
from .oscillator import divider_loads

MAXSTEP = "6.7p"
# pre-run from vbias at mid-rail, long enough for the amplitude loop to settle
PRERUN = 150e-9
# kick run, from the pre-run's amplitude loop state
START = 30e-9
KICKS = 32
# under 1 % of the tank's charge swing
CHARGE = 5e-15
# rise, top and fall of a kick
EDGE = 4e-12
# cycles between kicks, so each node's kicks step by 0.618 of a cycle
GAP = 9.309
# crossings averaged for the delay at a kick
WINDOW = 3
# periods after a kick left out of the response fit
SKIP = 2
HARMONICS = 3
PHASES = 16
START_KICK = 0.05
OFFSETS = np.logspace(4, 8, 21)
ORDERS = 3

# held and kicked nodes of one half, and of the other half
NODES = {"gate": ("g_p", "g_n"), "source": ("xcore.x_p", "xcore.x_n")}
# nodes of the core outside its bank
TANK_NODES = {"vdd", "vss", "g_p", "g_n", "s_p", "s_n", "x_p", "x_n", "vctrl", "vbias"}
GROUPS = ("pair", "tank", "source", "varactor", "bank", "limit", "buffer", "other")


@dataclass
class Estimate:
    frequency: float
    offset_hz: list
    dbc_hz: list
    groups: dict = field(default_factory=dict)
    sensitivity: dict = field(default_factory=dict)
    charge_swing: dict = field(default_factory=dict)
    amplitude_tau: float = 0.0
    amplitude_ring: float = 0.0


def bits(band):
    return " ".join("hi" if band >> bit & 1 else "lo" for bit in range(4))


def oscillator_copy(name, band):
    """One oscillator with its bias, loaded with the charge that the first cells of both dividers draw a cycle,
    as in benches/blocks/oscillator.py."""
    return f"""Xbias{name} vdd 0 hi ib_cp{name} ib_amp{name} ib_cml{name} ib_track{name} bias_cgm
Xvco{name} vdd 0 hi vctrl vtrack {bits(band)} ib_amp{name} ck{name} ckb{name} vco
{divider_loads(name)}
* pump and output buffer bias inputs
XMcp{name} ib_cp{name} ib_cp{name} 0 0 sg13_lv_nmos w=1u l=2u ng=1
XMtrack{name} ib_track{name} ib_track{name} 0 0 sg13_lv_nmos w=1u l=2u ng=1
XMcml{name} ib_cml{name} ib_cml{name} 0 0 sg13_lv_nmos w=0.5u l=0.26u ng=1"""


def deck(context, title, band, vctrl, body, analysis):
    return f"""* {title}
{context.includes("vco")}

Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6f}
Vtrack vtrack 0 {{vdd/2}}
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo

{body}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
echo RUN DONE
.endc
.end
"""


def subckt_lines(text, cell):
    """Element lines of a subcircuit, continuation lines joined."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"no subcircuit {cell}")
    lines = []
    for line in body[1].split("\n"):
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and line.strip()[0] not in "*.":
            lines.append(line.strip())
    return lines


def instances(lines):
    """Name, nodes and model of each element."""
    found = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x":
            found[words[0].lower()] = ([word.lower() for word in words[1:-1]], words[-1].lower(), line.lower())
        else:
            found[words[0].lower()] = ([word.lower() for word in words[1:3]], words[0][0].lower(), line.lower())
    return found


def amp_nodes(context):
    """Nodes of the amplitude limit that hold its state, for the kick run's preset."""
    lines = subckt_lines(context.netlist.read_text(), "vco_amp")
    ports = re.search(r"(?im)^\.subckt\s+vco_amp\s+([^\n]*)", context.netlist.read_text())[1].lower().split()
    nodes = set()
    for nodes_of, _, _ in instances(lines).values():
        nodes.update(nodes_of)
    return ["vbias"] + [f"xamp.{node}" for node in sorted(nodes - set(ports) - {"0"})]


def group_of(path, core, parent):
    """Source group of a noisy device from its instance path below the oscillator."""
    if not path:
        return "other"
    top = path[0]
    if top in parent and parent[top][1] == "vco_amp":
        return "limit"
    if top in parent and parent[top][1] == "vco_buf":
        return "buffer"
    if top in parent and parent[top][1] == "coil_pi":
        return "source" if {"s_p", "s_n"} & set(parent[top][0]) else "tank"
    if top in parent and parent[top][1] == "vco_core" and len(path) > 1:
        name = path[1]
        if name not in core:
            return "other"
        nodes, model, line = core[name]
        if set(nodes) - TANK_NODES:
            return "bank"
        if "mos" in model:
            if "rfmode=1" in line or nodes[0] == nodes[2]:
                return "varactor"
            if nodes[1] in ("g_p", "g_n"):
                return "pair"
        if model == "rppd" and set(nodes[:2]) <= {"s_p", "s_n", "x_p", "x_n"}:
            return "source"
        if model.startswith("cap"):
            return "tank"
    return "other"


def read_raw(path, plot, expected):
    """Vectors of an ascii rawfile of the named plot with the given number of points, keyed by name."""
    text = Path(path).read_text()
    if not re.search(rf"(?m)^Plotname: {re.escape(plot)}\s*$", text):
        raise BenchError(f"{path}: not a plot of {plot}")
    try:
        head, values = text.split("\nValues:\n")
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", head)[1])
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", head)[1])
    except (ValueError, TypeError) as problem:
        raise BenchError(f"{path}: not an ascii rawfile ({problem})") from None
    names = [line.split("\t")[2] for line in head.split("Variables:\n")[1].split("\n") if line.strip()]
    if len(names) != count:
        raise BenchError(f"{path}: {len(names)} names for {count} variables")
    if points != expected:
        raise BenchError(f"{path}: {points} points, expected {expected}")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError as problem:
        raise BenchError(f"{path}: {problem}") from None
    if numbers.size != points * (count + 1):
        raise BenchError(f"{path}: {numbers.size} numbers for {points} points of {count} variables")
    table = numbers.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: NaN or infinite value")
    return {name: table[:, column] for column, name in enumerate(names)}


def device_totals(vectors):
    """Noise density of each device, leaving out its parts (vectors whose name extends a device's name)."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        totals[name[len("onoise_"):]] = vectors[name]
    if not totals:
        raise BenchError("no device noise in the noise analysis")
    return totals


# oscillator

def prerun(context, band, vctrl, stop=PRERUN, name="noise_prerun"):
    """Frequency and amplitude loop state after `stop` from vbias at mid-rail."""
    vbias = 0.5 * context.vdd
    nodes = amp_nodes(context)
    body = (oscillator_copy("a", band) + "\n"
            f".ic v(xvcoa.vbias)={vbias:.6g} v(xvcoa.g_p)={vbias + START_KICK:.6g} "
            f"v(xvcoa.g_n)={vbias - START_KICK:.6g} v(cka)=0 v(ckba)=0")
    vectors = ["v(xvcoa.g_p)", "v(xvcoa.g_n)"] + [f"v(xvcoa.{node})" for node in nodes]
    analysis = f"tran {MAXSTEP} {stop:.6g} 0 {MAXSTEP}\nwrdata {name}.dat {' '.join(vectors)}"
    context.run(name, deck(context, f"oscillator pre-run, band {band}", band, vctrl, body, analysis))
    data = spice.read_wrdata(context.folder / f"{name}.dat", names=vectors)
    late = data["time"] > stop - 10e-9
    tank = data["v(xvcoa.g_p)"] - data["v(xvcoa.g_n)"]
    try:
        frequency = edges.frequency(data["time"][late], tank[late], 0.0)
    except ValueError as problem:
        raise BenchError(f"oscillator pre-run, band {band}: {problem}") from None
    state = {node: float(np.mean(data[f"v(xvcoa.{node})"][data["time"] > stop - 4e-9])) for node in nodes}
    return frequency, state


def kick_times(frequency):
    period = 1.0 / frequency
    return START + 4e-9 + GAP * period * np.arange(KICKS)


def pwl(times, level):
    points = ["0 0"]
    for time in times:
        start = time - 1.5 * EDGE
        points.append(f"{start:.6g} 0 {start + EDGE:.6g} {level:.6g} {start + 2 * EDGE:.6g} {level:.6g} "
                      f"{start + 3 * EDGE:.6g} 0")
    return "\n".join("+ " + point for point in points)


def kick_run(context, band, vctrl, frequency, state):
    """Two copies from one state, the second kicked alternately at its gate and source nodes.

    Each kick puts charge into one half's node and takes as much from the other half's, so no net charge
    reaches the centre tap, whose slow amplitude loop would move the frequency for many cycles after it.
    """
    kicks = kick_times(frequency)
    vbias = state["vbias"]
    level = CHARGE / (2 * EDGE)
    presets = []
    for name in "ab":
        presets.append(" ".join(f"v(xvco{name}.{node})={value:.6g}" for node, value in state.items()))
        presets.append(f"v(xvco{name}.g_p)={vbias + START_KICK:.6g} v(xvco{name}.g_n)={vbias - START_KICK:.6g} "
                       f"v(ck{name})=0 v(ckb{name})=0")
    body = f"""* unkicked copy
{oscillator_copy("a", band)}
* kicked copy
{oscillator_copy("b", band)}
* kicks of {CHARGE * 1e15:.3g} fC into one half and out of the other
Ikickg 0 xvcob.g_p pwl(
{pwl(kicks[0::2], level)} )
Ikickgn xvcob.g_n 0 pwl(
{pwl(kicks[0::2], level)} )
Ikicks 0 xvcob.xcore.x_p pwl(
{pwl(kicks[1::2], level)} )
Ikicksn xvcob.xcore.x_n 0 pwl(
{pwl(kicks[1::2], level)} )
""" + "\n".join(f".ic {preset}" for preset in presets)
    probes = [f"v(xvco{name}.{node})" for name in "ab" for pair in NODES.values() for node in pair]
    stop = kicks[-1] + 4 * GAP / frequency
    analysis = f"tran {MAXSTEP} {stop:.6g} 0 {MAXSTEP}\nwrdata noise_kicks.dat {' '.join(probes)}"
    context.run("noise_kicks", deck(context, f"oscillator kicks, band {band}", band, vctrl, body, analysis))
    return spice.read_wrdata(context.folder / "noise_kicks.dat", names=probes), kicks


def node_step(time, kicked, unkicked, kick, delay):
    """Voltage step that a kick makes at its node.

    Before the kick the kicked copy runs `delay` behind the other, so their difference follows -delay times
    the slope, which is taken out across the pulse.
    """
    start, end = kick - 1.5 * EDGE, kick + 1.5 * EDGE
    slope = np.gradient(unkicked, time)
    drift = [np.interp(at, time, kicked) - np.interp(at, time, unkicked) + delay * np.interp(at, time, slope)
             for at in (start, end)]
    return drift[1] - drift[0]


def sensitivities(data, kicks, frequency):
    time = data["time"]
    reference = edges.crossings(time, data["v(xvcoa.g_p)"] - data["v(xvcoa.g_n)"], 0.0)
    kicked = edges.crossings(time, data["v(xvcob.g_p)"] - data["v(xvcob.g_n)"], 0.0)
    try:
        response = isf.responses(reference, kicked, kicks, np.arange(len(kicks)) % 2, SKIP)
    except ValueError as problem:
        raise BenchError(f"kick run: {problem}") from None
    period = response.period
    delay, _ = isf.pairs(reference, kicked)
    result, swing = {}, {}
    for index, (node_name, (node, _)) in enumerate(NODES.items()):
        mine = kicks[index::2]
        steps = [node_step(time, data[f"v(xvcob.{node})"], data[f"v(xvcoa.{node})"], kick,
                           float(np.mean(delay[kicked < kick][-WINDOW:]))) for kick in mine]
        if np.median(steps) <= 0:
            raise BenchError(f"kicks of {CHARGE * 1e15:.3g} fC did not raise {node}")
        capacitance = CHARGE / float(np.median(steps))
        last = time > kicks[-1] + 2 * GAP / frequency
        peak = 0.5 * float(np.ptp(data[f"v(xvcoa.{node})"][last]))
        swing[node_name] = capacitance * peak
        try:
            # A charge q into one node alone is q/2 of this kick and q/2 common to both halves, which the
            # estimate leaves out, so its ISF is half the kick's.
            result[node_name] = isf.fit(response.phase[index::2], response.eventual[index::2], period,
                                        2 * CHARGE, swing[node_name], HARMONICS)
        except ValueError as problem:
            raise BenchError(f"ISF at {node}: {problem}") from None
    return result, swing, reference, response


def bias_points(data, reference, kicks):
    """Voltages of the held nodes at PHASES points of the last whole cycle after the kicks."""
    time = data["time"]
    after = reference[reference > kicks[-1] + 2e-9]
    if len(after) < 2:
        raise BenchError("no whole cycle after the last kick")
    start, period = after[-2], after[-1] - after[-2]
    phase = 2 * np.pi * np.arange(PHASES) / PHASES
    at = start + phase / (2 * np.pi) * period
    held = {node: np.interp(at, time, data[f"v(xvcoa.{node})"]) for pair in NODES.values() for node in pair}
    return phase, held


def noise_run(context, band, vctrl, held, frequency):
    """Short-circuit noise current into each held node of one half at every phase point, per device."""
    body = [oscillator_copy("n", band)]
    for node_name, (node, other) in NODES.items():
        body.append(f"* {node_name} nodes held, the first one sensed\n"
                    f"Vsense_{node_name} xvcon.{node} held_{node_name} 0\n"
                    f"Vheld_{node_name} held_{node_name} 0 dc {held[node][0]:.6g}\n"
                    f"Hsense_{node_name} sense_{node_name} 0 Vsense_{node_name} 1\n"
                    f"Vheldn_{node_name} xvcon.{other} 0 dc {held[other][0]:.6g}")
    body.append("* input of the noise analyses\nVnoise noise_in 0 dc 0 ac 1\nRnoise noise_in 0 1k")
    lines = ["set filetype=ascii"]
    for point in range(PHASES):
        for node_name, (node, other) in NODES.items():
            lines.append(f"alter vheld_{node_name} dc = {held[node][point]:.6g}")
            lines.append(f"alter vheldn_{node_name} dc = {held[other][point]:.6g}")
        for node_name in NODES:
            for band_name, sweep in (("low", f"dec 5 {OFFSETS[0]:.6g} {OFFSETS[-1]:.6g}"),
                                     ("high", f"lin {ORDERS} {frequency:.6g} {ORDERS * frequency:.6g}")):
                lines += [f"noise v(sense_{node_name}) vnoise {sweep} 1", "setplot previous",
                          f"write noise_{point}_{node_name}_{band_name}.raw"]
    context.run("noise_held", deck(context, f"oscillator held at {PHASES} phases, band {band}", band, vctrl,
                                   "\n".join(body), "\n".join(lines)))
    return densities(context)


def densities(context):
    """Noise density of each source group at each phase point, read from the held run's rawfiles."""
    core = instances(subckt_lines(context.netlist.read_text(), "vco_core"))
    parent = instances(subckt_lines((ROOT / "circuits" / "vco.spice").read_text(), "vco"))
    density = {}
    for node_name in NODES:
        for band_name in ("low", "high"):
            table = np.zeros((len(GROUPS), PHASES, len(OFFSETS) if band_name == "low" else ORDERS))
            for point in range(PHASES):
                raw = context.folder / f"noise_{point}_{node_name}_{band_name}.raw"
                vectors = read_raw(raw, "Noise Spectral Density Curves", table.shape[2])
                # a megabyte each, and read only here
                raw.unlink()
                for device, values in device_totals(vectors).items():
                    path = device.split(".")
                    inside = path[path.index("xvcon") + 1:-1] if "xvcon" in path else []
                    table[GROUPS.index(group_of(inside, core, parent)), point] += values ** 2
            density[node_name, band_name] = table
    return density


def combine(sensitivity, swing, phase, density, offsets):
    """Single-sideband phase noise of each source group, both halves, in 1/Hz."""
    result = np.zeros((len(GROUPS), len(offsets)))
    for node_name in NODES:
        weight = sensitivity[node_name].at(phase) / swing[node_name]
        low, high = density[node_name, "low"], density[node_name, "high"]
        for index, group in enumerate(GROUPS):
            # The held gates close a loop through the tank coils that the oscillator does not have at low
            # frequency, so the coils' noise enters only near the carrier and its harmonics.
            below = np.zeros_like(low[index]) if group == "tank" else low[index]
            # the other half alike by symmetry
            result[index] += 2 * isf.sideband(weight, phase, below, high[index], offsets)
    return result


def estimate(context, band, vctrl):
    """Oscillator phase noise estimate at band and vctrl, with its parts."""
    frequency, state = prerun(context, band, vctrl)
    data, kicks = kick_run(context, band, vctrl, frequency, state)
    sensitivity, swing, reference, response = sensitivities(data, kicks, frequency)
    phase, held = bias_points(data, reference, kicks)
    density = noise_run(context, band, vctrl, held, frequency)
    parts = combine(sensitivity, swing, phase, density, OFFSETS)
    total = parts.sum(axis=0)
    if not np.all(total > 0):
        raise BenchError("phase noise estimate is not positive")
    groups = {name: list(10 * np.log10(np.maximum(parts[index], 1e-300))) for index, name in enumerate(GROUPS)}
    return Estimate(frequency=frequency, offset_hz=list(OFFSETS), dbc_hz=list(10 * np.log10(total)),
                    groups=groups, sensitivity=sensitivity, charge_swing=swing, amplitude_tau=response.tau,
                    amplitude_ring=response.ring)


def oscillator(context, band, vctrl):
    """Estimated phase noise of the oscillator from 10 kHz to 100 MHz, in dBc/Hz at its own frequency."""
    found = estimate(context, band, vctrl)
    return found.offset_hz, found.dbc_hz


# edge floors at the reference frequency

REFERENCE = 125e6
INPUT_EDGE = 50e-12
NOISE_BAND = (1e4, 1e12)


def edge_floor(context, name, stage):
    """Phase noise floor at 125 MHz of a kit buffer's edge, from in to out, in dBc/Hz.

    `.noise` with the input held where the output crosses mid-rail gives the input-referred noise. Over the
    band where the buffer has gain, it moves the crossing of an input edge of INPUT_EDGE by its voltage over
    the slew. That jitter of each edge spreads over the band up to half the reference frequency.
    """
    half = 0.5 * context.vdd
    analysis = f"""dc vin 0 {context.vdd:.6g} 0.5m
wrdata {name}_sweep.dat v(out)"""
    context.run(f"{name}_sweep", edge_deck(context, name, "Vin in 0 dc 0", stage, analysis))
    try:
        sweep = spice.read_wrdata(context.folder / f"{name}_sweep.dat", names=["v(out)"])
        scale = [key for key in sweep if key != "v(out)"][0]
        switching = float(edges.crossings(sweep[scale], sweep["v(out)"], half)[0])
    except (ValueError, IndexError) as problem:
        raise BenchError(f"{name} sweep: {problem}") from None
    if not 0 < switching < context.vdd:
        raise BenchError(f"{name} sweep: switching point {switching:.4g} V")

    analysis = f"""op
echo OUTPUT $&v(out)
noise v(out) vin dec 10 {NOISE_BAND[0]:.6g} {NOISE_BAND[1]:.6g}
setplot previous
wrdata {name}_noise.dat onoise_spectrum inoise_spectrum"""
    text = context.run(f"{name}_noise", edge_deck(context, name, f"Vin in 0 dc {switching:.6g} ac 1", stage,
                                                  analysis))
    try:
        output = ngspice_value(text, "OUTPUT")
        data = spice.read_wrdata(context.folder / f"{name}_noise.dat", names=["onoise_spectrum", "inoise_spectrum"])
    except ValueError as problem:
        raise BenchError(f"{name} noise: {problem}") from None
    if abs(output - half) > 0.25 * context.vdd:
        raise BenchError(f"{name} noise: output at {output:.4g} V with the input at its switching point")
    frequency = data[[key for key in data if key not in ("onoise_spectrum", "inoise_spectrum")][0]]
    gain = data["onoise_spectrum"] / data["inoise_spectrum"]
    band = gain >= 1
    if not band[0] or band.all():
        raise BenchError(f"{name} noise: gain {gain[0]:.3g} at {frequency[0]:.3g} Hz, no unity-gain frequency "
                         f"below {frequency[-1]:.3g} Hz")
    stop = np.flatnonzero(~band)[0]
    variance = np.trapezoid(data["inoise_spectrum"][:stop] ** 2, frequency[:stop])
    jitter = np.sqrt(variance) * INPUT_EDGE / context.vdd
    return float(10 * np.log10((2 * np.pi * REFERENCE * jitter) ** 2 / REFERENCE))


def ngspice_value(text, key):
    values = re.findall(rf"(?m)^{key}\s+(\S+)\s*$", text)
    if len(values) != 1:
        raise ValueError(f"{len(values)} '{key}' lines in the log")
    return float(values[0])


def edge_deck(context, name, source, stage, analysis):
    return f"""* {name} edge
{context.includes()}

Vdd vdd 0 {{vdd}}
Xhi hi vdd 0 sg13g2_tiehi
{source}
{stage}

.options method=trap
.control
set num_threads=1
{analysis}
echo RUN DONE
.endc
.end
"""


def reference_floor(context):
    """Floor of the kit buffer that takes the reference in, driving the PFD's reference flip-flop."""
    stage = """Xbuffer out in vdd 0 sg13g2_buf_4
* reference flip-flop of the PFD
Xload load loadb out hi hi vdd 0 sg13g2_dfrbp_1"""
    return edge_floor(context, "noise_reference", stage)


def divider_floor(context):
    """Floor of the divider's output buffer, driving the PFD's feedback flip-flop and a clock tree root.

    The buffer's input is held at its switching point by the bench, so the noise of the last divider cell
    before it is left out.
    """
    stage = """Xbuffer out in vdd 0 sg13g2_buf_2
* feedback flip-flop of the PFD and clock tree root
Xload load loadb out hi hi vdd 0 sg13g2_dfrbp_1
Xtree tree out vdd 0 sg13g2_buf_2"""
    return edge_floor(context, "noise_divider", stage)
