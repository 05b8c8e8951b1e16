"""Crossings between clk_ref and clk_div in pll_ctrl, read from the netlist that Yosys reads and flattens.

The first flip-flop of every synchroniser must take its D input straight from a flip-flop of the sending clock, and
every other flip-flop may see flip-flops of its own clock only, apart from the word that the spread rules hold still.
"""

import json
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

from tb import runner

BUILD = runner.ROOT / "build" / "rtl" / "crossings"
TOP = "pll_ctrl"
CLOCKS = ("clk_ref", "clk_div")
FLIP_FLOPS = {"$dff", "$adff", "$aldff", "$dffe", "$adffe", "$aldffe", "$sdff", "$sdffe", "$sdffce", "$dffsr",
              "$dffsre"}
SAMPLED_PORTS = ("D", "EN", "SRST")
DRIVER = "$driver$"  # read_slang names each register's flip-flop so
SYNCHRONISER_FILE = "sync_bit.sv"
SYNCHRONISER_STAGE = "meta"
INSTANCE = re.compile(r"^\s*sync_bit\s+(\w+)\s*\(", re.MULTILINE)
GRAY_STAGE = "divider_edges.gray_meta"
# The PFD's flags come from the analog part, and are the only synchroniser inputs allowed from a port.
PORT_FED = {"late_crossing.meta": "late", "early_crossing.meta": "early"}
APB_INPUTS = {"psel", "penable", "pwrite", "paddr", "pwdata"}
# DEPTH's word crosses still: it moves only while spread is quiet, and clk_div reads it at switch-on.
HELD_WORDS = {("registers.depth_applied", "clk_div")}


Source = namedtuple("Source", "kind name clock")  # a flip-flop with its clock, or an input port


class NetlistError(Exception):
    pass


def netlist(rtl, build):
    """The flattened top from Yosys's JSON, with processes turned into flip-flops and their names kept."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise NetlistError("yosys is not on PATH")
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise NetlistError(f"no .sv file in {rtl}")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    output, log = build / f"{TOP}.json", build / "yosys.log"
    output.unlink(missing_ok=True)
    script = (f"read_slang {' '.join(str(path) for path in files)} --top {TOP}; hierarchy -top {TOP}; proc; "
              f"flatten; opt_clean; write_json {output}")
    result = subprocess.run([yosys, "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise NetlistError(f"yosys failed with {result.returncode}, see {log}")
    modules = json.loads(output.read_text())["modules"]
    if TOP not in modules:
        raise NetlistError(f"no module {TOP} in {output}")
    return modules[TOP]


def instances(rtl):
    """Instance names of sync_bit in the sources."""
    return {name for path in Path(rtl).glob("*.sv") for name in INSTANCE.findall(path.read_text())}


class Design:
    def __init__(self, module):
        self.ports = module["ports"]
        self.cells = module["cells"]
        clock_bits = {}
        for clock in CLOCKS:
            if clock not in self.ports or len(self.ports[clock]["bits"]) != 1:
                raise NetlistError(f"no one-bit port {clock}")
            clock_bits[self.ports[clock]["bits"][0]] = clock
        aliases = {}
        for name, net in module["netnames"].items():
            if not net["hide_name"]:
                aliases.setdefault(tuple(net["bits"]), []).append(name)
        self.driver = {}  # bit: ("port", name) or ("cell", cell name)
        for name, port in self.ports.items():
            if port["direction"] == "input":
                for bit in port["bits"]:
                    self.driver[bit] = ("port", name)
        self.flops = {}  # cell: Source of its register
        for cell_name, cell in self.cells.items():
            directions = cell.get("port_directions")
            if directions is None:
                raise NetlistError(f"cell {cell_name} of type {cell['type']} has no port directions")
            for port, bits in cell["connections"].items():
                if directions[port] == "output":
                    for bit in bits:
                        self.driver[bit] = ("cell", cell_name)
            if cell["type"] in FLIP_FLOPS:
                names = aliases.get(tuple(cell["connections"]["Q"]), [])
                if cell_name.startswith(DRIVER):
                    name = cell_name[len(DRIVER):]
                elif names:
                    name = min(names, key=lambda alias: (-alias.count("."), alias))  # in the deepest module
                else:
                    raise NetlistError(f"flip-flop {cell_name} drives no named register")
                clock = clock_bits.get(cell["connections"]["CLK"][0])
                if clock is None:
                    raise NetlistError(f"flip-flop {name} is clocked by neither {' nor '.join(CLOCKS)}")
                self.flops[cell_name] = Source("flip-flop", name, clock)
            elif cell["type"].startswith("$mem"):
                raise NetlistError(f"memory {cell_name} is not read by this check")
        self.cache = {}

    def sources(self, bit):
        """Flip-flops and input ports that bit depends on through logic alone."""
        if isinstance(bit, str):
            return frozenset()  # a constant
        pending = [bit]
        while pending:
            top = pending[-1]
            if top in self.cache:
                pending.pop()
                continue
            if top not in self.driver:
                raise NetlistError(f"net bit {top} has no driver")
            kind, name = self.driver[top]
            if kind == "port":
                self.cache[top] = frozenset({Source("port", name, None)})
                pending.pop()
                continue
            if name in self.flops:
                self.cache[top] = frozenset({self.flops[name]})
                pending.pop()
                continue
            cell = self.cells[name]
            inputs = [b for port, bits in cell["connections"].items() if cell["port_directions"][port] == "input"
                      for b in bits if not isinstance(b, str)]
            waiting = [b for b in inputs if b not in self.cache]
            if waiting:
                if len(pending) > 100_000:
                    raise NetlistError(f"logic loop through {name}")
                pending.extend(waiting)
                continue
            self.cache[top] = frozenset().union(*(self.cache[b] for b in inputs))
            pending.pop()
        return self.cache[bit]

    def sampled_bits(self, cell_name):
        connections = self.cells[cell_name]["connections"]
        return [bit for port in SAMPLED_PORTS for bit in connections.get(port, [])]

    def direct(self, bit):
        """The flip-flop or input port that drives bit with no logic between, or None."""
        if isinstance(bit, str) or bit not in self.driver:
            return None
        kind, name = self.driver[bit]
        if kind == "port":
            return Source("port", name, None)
        return self.flops.get(name)


def faults(rtl=runner.RTL, build=BUILD):
    """Every crossing that breaks the rules, as text; raises NetlistError when the netlist can't be read."""
    design = Design(netlist(rtl, build))
    stages = {cell: flop for cell, flop in design.flops.items()
              if flop.name == GRAY_STAGE or (flop.name.split(".")[-1] == SYNCHRONISER_STAGE
                                             and SYNCHRONISER_FILE in design.cells[cell]["attributes"].get("src", ""))}
    names = {flop.name for flop in stages.values()}
    found = {name.split(".")[-2] for name in names if name != GRAY_STAGE}
    wanted = instances(rtl)
    if not wanted:
        raise NetlistError(f"no sync_bit instance in {rtl}")
    if found != wanted or GRAY_STAGE not in names:
        raise NetlistError(f"first stages found for {sorted(found)}, sync_bit instances {sorted(wanted)}, "
                           f"{GRAY_STAGE} {'found' if GRAY_STAGE in names else 'missing'}")

    broken = []
    for cell, stage in sorted(stages.items(), key=lambda item: item[1].name):
        for index, bit in enumerate(design.cells[cell]["connections"]["D"]):
            source = design.direct(bit)
            if source == Source("port", PORT_FED.get(stage.name), None):
                continue
            if source is None or source.kind == "port" or source.clock == stage.clock:
                sources = sorted(f"{each.name} ({each.clock or 'input'})" for each in design.sources(bit))
                broken.append(f"{stage.name}[{index}] on {stage.clock} is not driven by a flip-flop of the other "
                              f"clock but through logic from {', '.join(sources) or 'a constant'}")
    for cell, flop in sorted(design.flops.items(), key=lambda item: item[1].name):
        if cell in stages:
            continue
        for source in sorted(set().union(*(design.sources(bit) for bit in design.sampled_bits(cell)))):
            if source.kind == "port":
                if not (source.name in APB_INPUTS and flop.clock == "clk_ref"):
                    broken.append(f"{flop.name} on {flop.clock} reads the input {source.name}")
            elif source.clock != flop.clock and (source.name, flop.clock) not in HELD_WORDS:
                broken.append(f"{flop.name} on {flop.clock} reads {source.name} on {source.clock} without a "
                              f"synchroniser")
    return broken, sorted(names)


def test_every_crossing_goes_through_a_synchroniser_fed_by_a_flip_flop():
    try:
        found, stages = faults()
    except NetlistError as error:
        raise AssertionError(str(error)) from None
    assert stages, "no synchroniser found"
    assert not found, f"{len(found)} crossings break the rules:\n" + "\n".join(found)
