"""What a bench knows about its corner, and how it runs a deck there."""

import os
import re
import threading
from pathlib import Path

from measure import ngspice

ROOT = Path(__file__).resolve().parents[2]


class BenchError(Exception):
    pass


def echoed_once(log, key):
    """The number of the one line 'KEY value' that a deck echoed into its log."""
    found = re.findall(rf"(?m)^{re.escape(key)}\s+(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"{len(found)} '{key}' lines in the log, not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"'{key} {found[0]}' is not a number") from None


class Context:
    """Corner, folder and netlists of one bench run, from the variables signoff sets."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.seed = os.environ.get("SIGNOFF_SEED")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.stdcells = ngspice.kit_paths()["stdcells"]
        for path in (self.header, self.netlist, self.stdcells):
            if not path.exists():
                raise BenchError(f"missing {path}")
        self.minutes = 0.0
        self._adding = threading.Lock()

    def includes(self, *parents):
        """Header, kit cells, the leaves under test, then parents that only wire leaves."""
        lines = [f'.include "{self.header}"', f'.include "{self.stdcells}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "circuits" / parent}.spice"' for parent in parents]
        return "\n".join(lines)

    def run(self, name, deck):
        """Runs one deck in the bench's folder and returns its log; CPU time adds up in minutes, from any thread."""
        try:
            text, minutes = ngspice.run(self.folder, name, deck)
        except ngspice.SimulationError as problem:
            raise BenchError(str(problem)) from None
        with self._adding:
            self.minutes += minutes
        return text
