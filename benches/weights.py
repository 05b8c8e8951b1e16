"""Bank weights: the capacitance that each band bit adds at 3 GHz, from one AC run of vco_core alone at tt.

Each bit must add between 1.6 and 2.4 times what the bit below adds. The run takes seconds, so it serves the test
command and the planted bank fault, while the bank bench reads the same bank in oscillation at every corner.

python3 benches/weights.py [folder]    runs in folder (default build/weights) and prints each bit's capacitance
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402

FREQUENCY = 3.0e9
VDD = 1.2
VCTRL = 0.6
# settled gate level of the pair near lock
VBIAS = 0.45
RATIO = (1.6, 2.4)
# band codes: no bit, then each bit alone
CODES = [0, 1, 2, 4, 8]
CORNER = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
          ("cornerCAP.lib", "cap_typ")]


def header():
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
    for name, _ in CORNER:
        if not (models / name).exists():
            raise ngspice.SimulationError(f"missing {models / name}")
    return "\n".join(f".lib {models / name} {section}" for name, section in CORNER)


def deck():
    """One vco_core a code, g_p driven at 3 GHz against g_n held, sources on vdd as the source coils hold them."""
    lines = ["* bank weights, vco_core at tt", header(), f'.include "{ROOT / "circuits/vco_core.spice"}"',
             ".temp 27", f"Vdd vdd 0 {VDD}", f"Vctrl vctrl 0 {VCTRL}", f"Vtrack vtrack 0 {0.5 * VDD}", f"Vbias vbias 0 {VBIAS}"]
    for code in CODES:
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(4))
        lines += [f"Xcore{code} vdd 0 gp{code} gn{code} vdd vdd vctrl vtrack vbias {bits} vco_core",
                  f"Vp{code} gp{code} 0 dc {VBIAS} ac 1", f"Vn{code} gn{code} 0 dc {VBIAS}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}"]
    lines += [f"let c{code} = -imag(i(vp{code}))/(2*pi*{FREQUENCY:.6g})" for code in CODES]
    lines += [f"echo CAP {code} $&c{code}" for code in CODES]
    lines += ["echo RUN DONE", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitances(log):
    """Capacitance from g_p at each code, in farads."""
    found = {int(code): float(value) for code, value in re.findall(r"(?m)^CAP (\d+) (\S+)\s*$", log)}
    if sorted(found) != CODES or not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise ValueError(f"capacitances read for codes {sorted(found)}, need {CODES}, all positive")
    return found


def ratios(found):
    """Capacitance each bit adds over the bit below's, for bits 1 to 3."""
    added = [found[1 << bit] - found[0] for bit in range(4)]
    if not all(value > 0 for value in added):
        raise ValueError(f"a bit adds no capacitance: {[f'{value * 1e15:.2f} fF' for value in added]}")
    return added, [added[bit] / added[bit - 1] for bit in range(1, 4)]


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/weights"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log, _ = ngspice.run(folder, "weights", deck())
        added, ratio = ratios(capacitances(log))
    except (ngspice.SimulationError, ValueError, OSError) as problem:
        print(f"weights: {problem}", file=sys.stderr)
        return 1
    for bit, value in enumerate(added):
        print(f"bit{bit}_ff = {value * 1e15:.2f}")
    wrong = [(bit + 1, value) for bit, value in enumerate(ratio) if not RATIO[0] <= value <= RATIO[1]]
    for bit, value in enumerate(ratio):
        print(f"ratio_b{bit + 1} = {value:.3f}")
    if wrong:
        listed = ", ".join(f"bit {bit} adds {value:.2f} times bit {bit - 1}" for bit, value in wrong)
        print(f"weights: bank bits not twice the bit below: {listed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
