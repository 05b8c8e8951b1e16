"""A bench context at tt for the quick checks that run outside signoff: the kit's corner files and the schematics."""

from benches import weights
from benches.blocks.context import ROOT, BenchError
from measure import ngspice

VDD = 1.2


class Typical:
    """Folder, supply and includes of one quick check, with the named cells' schematics as its netlist."""

    def __init__(self, folder, cells):
        self.folder = folder
        self.vdd = VDD
        self.minutes = 0.0
        self.netlist = folder / "cells.spice"
        (folder / "header.spice").write_text(f"* tt\n{weights.header()}\n.temp 27\n.param vdd={VDD}\n")
        self.netlist.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text() + "\n" for cell in cells))

    def includes(self):
        return "\n".join(f'.include "{path}"' for path in (self.folder / "header.spice",
                                                           ngspice.kit_paths()["stdcells"], self.netlist))

    def run(self, name, deck):
        try:
            text, minutes = ngspice.run(self.folder, name, deck)
        except ngspice.SimulationError as problem:
            raise BenchError(str(problem)) from None
        self.minutes += minutes
        return text
