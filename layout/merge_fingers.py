"""Writes the drawn core's netlist for simulation from Magic's extraction, with each drawn device's fingers merged.

Usage: python3 layout/merge_fingers.py MAGIC_NETLIST OUTPUT [SCHEMATIC]

Magic lists every gate finger as a device of its own, 526 MOS in vco_core, and ngspice then runs the oscillator
some six times slower than on the schematic's devices. The kit's models depend on ng, so the fingers go back into
the devices as drawn, which the schematic lists (circuits/CELL.spice unless given): the fingers with the same
terminals, model, length, finger width and rfmode are shared out among the schematic's devices on those terminals
by their ng, each with the same share of the fingers' junctions on each of its nets. Every capacitor and every
other line of Magic's netlist is kept as it is.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# Magic writes pre_layout=0, with which the kit drops the overlap and contact coupling that it expects an extractor
# to add. Magic's rules add 12.5 fF of the 43.4 fF that this takes off a pair piece's gate, so 1 holds more of the
# real coupling (design notes, Extraction of the drawn core). With 1 the bank's top at ss falls below its row and
# the re-centred tank starts too late at ss, so the benches keep Magic's 0 until start-up has margin, which
# signoff/pending lists.
PRE_LAYOUT = "0"


def number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parameters(words, line):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"unreadable parameter {word!r} in: {line}")
        values[name.lower()] = value
    return values


def device(line):
    """Name, drain, gate, source, bulk, model and parameters of a MOS line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X") or not any(w.lower() in MOS for w in words):
        return None
    if len(words) < 6 or words[5].lower() not in MOS:
        raise ValueError(f"a MOS line without four terminals: {line}")
    return (words[0], *words[1:5], words[5].lower(), parameters(words[6:], line))


def nanometres(value):
    return round(value * 1e10)


def key(drain, gate, source, bulk, model, length, rfmode):
    return (frozenset((drain, source)), gate, bulk, model, nanometres(length), rfmode)


def schematic_devices(lines, cell):
    """The MOS devices of the subcircuit cell: name, drain, gate, source, bulk, model, w, l, ng, rfmode."""
    body, inside, found = [], False, False
    for raw in logical_lines([line.split(";")[0].rstrip() for line in lines]):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell.lower()
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            parsed = device(raw)
            if parsed:
                name, drain, gate, source, bulk, model, values = parsed
                if values.get("m", "1") != "1":
                    raise ValueError(f"a schematic device with m: {raw}")
                body.append((name, drain, gate, source, bulk, model, number(values["w"]), number(values["l"]),
                             int(values.get("ng", "1")), values.get("rfmode", "0")))
    if not found:
        raise ValueError(f"no subcircuit {cell} in the schematic")
    return body


def merge(lines, schematic):
    """Magic's lines with its fingers merged into the schematic's devices."""
    lines = logical_lines(lines)
    cells = [line.split()[1] for line in lines if line.split()[:1] == [".subckt"]]
    if len(cells) != 1:
        raise ValueError(f"{len(cells)} subcircuits in Magic's netlist, expected one")
    drawn = defaultdict(list)
    for entry in schematic_devices(schematic, cells[0]):
        name, drain, gate, source, bulk, model, width, length, ng, rfmode = entry
        drawn[key(drain, gate, source, bulk, model, length, rfmode)].append(entry)

    groups = defaultdict(list)
    widths = {}
    kept = []
    for line in lines:
        parsed = device(line)
        if parsed is None:
            kept.append(line)
            continue
        _, drain, gate, source, bulk, model, values = parsed
        if int(values.get("ng", "1")) != 1:
            raise ValueError(f"a finger with ng={values['ng']}: {line}")
        group = key(drain, gate, source, bulk, model, number(values["l"]), values.get("rfmode", "0"))
        width = number(values["w"])
        if group in widths and widths[group] != width:
            raise ValueError(f"fingers of two widths on one device's terminals: {line}")
        widths[group] = width
        if group not in groups:
            kept.append(group)
        groups[group].append((drain, source, {name: number(values.get(name, "0")) for name in
                                              ("ad", "pd", "as", "ps")}))

    missing = [entries[0][0] for group, entries in drawn.items() if group not in groups]
    if missing:
        raise ValueError(f"no fingers drawn for {', '.join(missing)}")
    for group, fingers in groups.items():
        count = sum(entry[8] for entry in drawn.get(group, []))
        nets = f"{group[3]} between {'/'.join(sorted(group[0]))} with gate {group[1]}"
        if count != len(fingers):
            raise ValueError(f"{len(fingers)} fingers of {nets}, the schematic's devices there have {count}")
        # the PCell draws each finger on the grid, within LVS's 1 %
        for entry in drawn[group]:
            if abs(entry[6] / entry[8] / widths[group] - 1) > 0.01:
                raise ValueError(f"fingers of {widths[group] * 1e6:.4g} um of {nets}, {entry[0]} has "
                                 f"{entry[6] / entry[8] * 1e6:.4g} um")

    # Area and perimeter on each net, for each group. Magic gives a net's diffusion to one finger where source
    # and drain are the same net (the varactors on vctrl), so such a net's junctions are pooled over every
    # device with both ends on it and split evenly between its source and drain.
    junctions = {}
    pooled = defaultdict(lambda: [0.0, 0.0, 0])
    for group, fingers in groups.items():
        sums = defaultdict(lambda: [0.0, 0.0])
        for drain, source, values in fingers:
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                sums[net][0] += values[area]
                sums[net][1] += values[perimeter]
        junctions[group] = sums
        if len(group[0]) == 1:
            (net,) = group[0]
            pooled[net][0] += sums[net][0]
            pooled[net][1] += sums[net][1]
            pooled[net][2] += len(fingers)

    names = {line.split()[0] for line in kept if isinstance(line, str) and line.split()}
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = len(groups[item])
        for name, drain, gate, source, bulk, model, width, length, ng, rfmode in drawn[item]:
            if name in names:
                raise ValueError(f"the schematic's {name} is also a line of Magic's netlist")
            if drain == source:
                area, perimeter, count = pooled[drain]
                share = ng / count
                values = [area * share / 2, perimeter * share / 2] * 2
            else:
                share = ng / fingers
                sums = junctions[item]
                values = [sums[drain][0] * share, sums[drain][1] * share,
                          sums[source][0] * share, sums[source][1] * share]
            fields = [f"{label}={value:.9g}" for label, value in zip(("ad", "pd", "as", "ps"), values)]
            fields += [f"w={widths[item] * ng:.9g}", f"l={length:.9g}", f"ng={ng}", f"pre_layout={PRE_LAYOUT}"]
            if rfmode != "0":
                fields.append(f"rfmode={rfmode}")
            out.append(f"{name} {drain} {gate} {source} {bulk} {model} {' '.join(fields)}")
    return out


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    cells = [line.split()[1] for line in lines if line.split()[:1] == [".subckt"]]
    schematic = Path(sys.argv[3]) if len(sys.argv) == 4 else ROOT / "circuits" / f"{cells[0] if cells else ''}.spice"
    merged = merge(lines, schematic.read_text().splitlines())
    devices = sum(1 for line in merged if device(line))
    header = [f"* generated by layout/merge_fingers.py from {source} and {schematic}, fingers merged into "
              f"{devices} devices as drawn"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + merged) + "\n")
    fingers = sum(1 for line in lines if device(line))
    print(f"{target}: {fingers} fingers read, {devices} MOS after merging")


if __name__ == "__main__":
    main()
