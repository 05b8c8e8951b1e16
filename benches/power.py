"""Supply power of each block in the loop bench's transistor run, outside signoff.

Usage: python3 benches/power.py LOOP_RUN_FOLDER OUT_FOLDER

The loop bench prints only the sum of vdd and vdd_osc. This script reruns the transistor run of one loop bench
folder (its loop.sp, header.spice and cells.spice) with pll and vco as in circuits/, except that each block takes
its supply through a 0 V source of its own, and averages each source's power over the window of the loop bench.
"""

import re
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop import LOCK_CYCLES  # noqa: E402
from measure import edges, ngspice, power, spice  # noqa: E402

# blocks of each parent, by instance, and the supply net that they share inside it
PLL_BLOCKS = {"bias": ["xbias"], "pfd": ["xpfd"], "pump": ["xcp"], "filter": ["xlf"], "track": ["xtrack"],
              "mmd": ["xmmd"], "div2": ["xdiv2"], "fine_count": ["xfcount", "xfcount_dummy"], "output": ["xout"]}
VCO_BLOCKS = {"core": ["Xcore", "Xlsp", "Xlsn"], "amplitude": ["Xamp"], "buffer": ["Xbuf"]}
SUPPLY = "vdd"
# The meters sit in series with the supplies, so their sum equals the supply's current but for rounding in wrdata.
SUM_TOLERANCE = 1e-3


def metered(text, subckt, blocks):
    """The parent's text with every block on a supply net of its own, fed from the parent's through a 0 V source.

    Fails when a named instance is missing or when an instance on the supply belongs to no block."""
    lines = text.splitlines()
    try:
        start = next(n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{subckt}\b", line, re.I))
        end = next(n for n in range(start, len(lines)) if re.match(r"\.ends\b", lines[n], re.I))
    except StopIteration:
        raise ValueError(f"no subcircuit {subckt}") from None
    owner = {instance.lower(): block for block, instances in blocks.items() for instance in instances}
    found = set()
    for n in range(start + 1, end):
        tokens = lines[n].split()
        if not tokens or tokens[0][0] not in "xX" or SUPPLY not in tokens[1:]:
            continue
        name = tokens[0].lower()
        if name not in owner:
            raise ValueError(f"{subckt}: {tokens[0]} is on {SUPPLY} but in no block")
        found.add(name)
        tokens[1:] = [f"{SUPPLY}_{owner[name]}" if token == SUPPLY else token for token in tokens[1:]]
        lines[n] = " ".join(tokens)
    missing = sorted(set(owner) - found)
    if missing:
        raise ValueError(f"{subckt}: {', '.join(missing)} not found on {SUPPLY}")
    meters = [f"Vmeter_{block} {SUPPLY} {SUPPLY}_{block} 0" for block in blocks]
    return "\n".join(lines[:end] + ["* supply meters"] + meters + lines[end:]) + "\n"


def meter_vectors(path, blocks):
    return {block: f"i(v.{path}.vmeter_{block})" for block in blocks}


def rewrite_deck(deck, includes, vectors):
    """loop.sp with its includes replaced by the given files (by name) and the meters saved and written."""
    lines = deck.splitlines()
    used = set()
    for n, line in enumerate(lines):
        match = re.match(r'\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if match and Path(match[1]).name in includes:
            name = Path(match[1]).name
            if name in used:
                raise ValueError(f"{name} is included twice")
            used.add(name)
            lines[n] = f'.include "{includes[name]}"'
    missing = sorted(set(includes) - used)
    if missing:
        raise ValueError(f"the deck does not include {', '.join(missing)}")
    extra = " ".join(vectors)
    saves = [n for n, line in enumerate(lines) if line.startswith("save ")]
    writes = [n for n, line in enumerate(lines) if line.startswith("wrdata loop.dat ")]
    if len(saves) != 1 or len(writes) != 1:
        raise ValueError(f"the deck has {len(saves)} save and {len(writes)} wrdata loop.dat lines, not one each")
    lines[saves[0]] += f" {extra}"
    lines[writes[0]] = lines[writes[0]].replace("wrdata loop.dat ", "wrdata power.dat ") + f" {extra}"
    return "\n".join(lines) + "\n"


def split(data, vdd, vectors):
    """Mean power of each meter and of both supplies over the last LOCK_CYCLES reference cycles, in W.

    Fails when a meter draws net power back into its supply or when the meters of a supply do not add up to it."""
    ref = edges.crossings(data["time"], data["v(ref)"], 0.5 * vdd)
    if len(ref) < LOCK_CYCLES + 1:
        raise ValueError(f"{len(ref)} reference edges, fewer than {LOCK_CYCLES + 1}")
    window = ref[-1 - LOCK_CYCLES], ref[-1]
    blocks = {block: power.average_power(data["time"], data[vector], vdd, *window)
              for block, vector in vectors.items()}
    supplies = {name: power.average_power(data["time"], -data[vector], vdd, *window)
                for name, vector in (("vdd", "i(vdd)"), ("vdd_osc", "i(vosc)"))}
    negative = [block for block, value in blocks.items() if value < 0]
    if negative:
        raise ValueError(f"negative supply power in {', '.join(negative)}")
    for supply, members in (("vdd", PLL_BLOCKS), ("vdd_osc", VCO_BLOCKS)):
        total = sum(blocks[block] for block in members)
        if abs(total - supplies[supply]) > SUM_TOLERANCE * supplies[supply]:
            raise ValueError(f"the meters on {supply} add up to {total * 1e3:.4f} mW against "
                             f"{supplies[supply] * 1e3:.4f} mW from the supply")
    return blocks, supplies


def printed(path, name):
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", Path(path).read_text())
    if len(values) != 1:
        raise ValueError(f"{path}: {len(values)} lines '{name} = ...'")
    return float(values[0])


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, folder = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = source / "header.spice"
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())[1])

    (folder / "pll.spice").write_text(metered((ROOT / "circuits/pll.spice").read_text(), "pll", PLL_BLOCKS))
    (folder / "vco.spice").write_text(metered((ROOT / "circuits/vco.spice").read_text(), "vco", VCO_BLOCKS))
    vectors = {**meter_vectors("xpll", PLL_BLOCKS), **meter_vectors("xpll.xvco", VCO_BLOCKS)}
    includes = {"header.spice": header, "cells.spice": source / "cells.spice",
                "vco.spice": folder / "vco.spice", "mmd.spice": ROOT / "circuits/mmd.spice",
                "pll.spice": folder / "pll.spice"}
    deck = rewrite_deck((source / "loop.sp").read_text(), includes, vectors.values())
    _, minutes = ngspice.run(folder, "power", deck)

    names = ["v(ref)", "v(fdiv)", "v(xpll.vctrl)", "i(vdd)", "i(vosc)", *vectors.values()]
    data = spice.read_wrdata(folder / "power.dat", names=names)
    blocks, supplies = split(data, vdd, vectors)
    for block, value in blocks.items():
        print(f"{block}_mw = {value * 1e3:.3f}")
    for supply, value in supplies.items():
        print(f"{supply}_mw = {value * 1e3:.3f}")
    print(f"total_mw = {sum(supplies.values()) * 1e3:.3f}")
    print(f"loop_power_mw = {printed(source / 'command.log', 'power_mw'):.2f}")
    print(f"cpu_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
