"""Divider ratio with p switched every cycle by flip-flops clocked by the divider's own output."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402

F_IN = 3.1e9
RESET_NS = 3.0
SKIPPED = 2
CHECKED = 20

# p after reset and the value it alternates with, a bit that starts high taken from Q_N
CASES = {"p7_8": (8, 7), "p4_11": (11, 4)}

# the divider with its input drive and reset, and its loads on fdiv, shared with benches/p_window.py
DIVIDER = """\
Vdd vdd 0 {{vdd}}
Vclock clock 0 pulse(0 {{vdd}} 0 20p 20p {high:.4e} {period:.4e})
xclock fin clock vdd 0 sg13g2_buf_4
* wire
Cwfin fin 0 10f
Vreset reset 0 pwl(0 0 {reset:.3e} 0 {release:.3e} {{vdd}})
xreset reset_b reset vdd 0 sg13g2_buf_1

xdut vdd 0 fin p0 p1 p2 p3 fdiv mmd
"""
FDIV_LOADS = """\
* fdiv loads in the loop, the pfd's fb flip-flop and the logic's clock
xpfd fbq fbqn fdiv vdd reset_b vdd 0 sg13g2_dfrbp_1
xlogic logicq logicqn fdiv logicqn reset_b vdd 0 sg13g2_dfrbp_1
* wire
Cwdiv fdiv 0 15f
"""

DECK = """\
* mmd ratio, p {first} and {second} in turn
.include {header}
.include {stdcells}
.include {netlist}
.include {root}/circuits/mmd.spice

""" + DIVIDER + """
* p flip-flops, each toggling on fdiv
{flops}
""" + FDIV_LOADS + """
* The TSPC cells have no DC solution of their own, and at ss and -40 C no operating point is found, so the
* transient starts from uic with the supplies and the tie net preset and reset held low.
.ic v(vdd)={{vdd}} v(xdut.hi)={{vdd}} v(reset)=0 v(reset_b)=0
.option method=trap
.tran 5p {stop:.4e} 0 20p uic
.control
set num_threads=1
run
wrdata {data} v(fin) v(fdiv) v(p0) v(p1) v(p2) v(p3)
echo RUN DONE
.endc
.end
"""


def flop_lines(first):
    lines = []
    for bit in range(4):
        if (first >> bit) & 1:
            q, qn = f"q{bit}", f"p{bit}"
        else:
            q, qn = f"p{bit}", f"qn{bit}"
        lines.append(f"xflop{bit} {q} {qn} fdiv {qn} reset_b vdd 0 sg13g2_dfrbp_1")
    return "\n".join(lines)


def simulate(name, first, second, folder, header, netlist, stdcells):
    period = 1 / F_IN
    cycles = SKIPPED + CHECKED + 2
    stop = RESET_NS * 1e-9 + cycles * (16 + max(first, second)) * period
    data = folder / f"mmd_{name}.dat"
    deck = DECK.format(
        first=first, second=second, header=header, stdcells=stdcells, netlist=netlist, root=ROOT,
        high=period / 2 - 20e-12, period=period, reset=RESET_NS * 1e-9,
        release=RESET_NS * 1e-9 + 50e-12, flops=flop_lines(first), stop=stop, data=data.name)
    ngspice.run(folder, f"mmd_{name}", deck)
    return read_wrdata(data, ["fin", "fdiv", "p0", "p1", "p2", "p3"])


def check(wave, first, second, vdd):
    t = wave["time"]
    level = vdd / 2
    inputs = crossings(t, wave["fin"], level, "rise")
    edges = crossings(t, wave["fdiv"], level, "rise")
    edges = edges[edges > RESET_NS * 1e-9]
    if len(edges) < SKIPPED + CHECKED + 1:
        raise RuntimeError(f"only {len(edges)} fdiv edges after reset")
    falls = crossings(t, wave["fdiv"], level, "fall")
    errors = 0
    pulses = []
    for start, stop in zip(edges[SKIPPED:SKIPPED + CHECKED], edges[SKIPPED + 1:SKIPPED + CHECKED + 1]):
        # p set after the previous edge is the one this period must follow
        sample = start - 0.2e-9
        bits = []
        for bit in range(4):
            v = np.interp(sample, t, wave[f"p{bit}"])
            if 0.2 * vdd < v < 0.8 * vdd:
                raise RuntimeError(f"p{bit} at {v:.2f} V is no logic level at {sample * 1e9:.2f} ns")
            bits.append(int(v > level))
        p = sum(b << i for i, b in enumerate(bits))
        count = int(np.sum((inputs > start) & (inputs <= stop)))
        if p not in (first, second) or count != 16 + p:
            errors += 1
        after = falls[falls > start]
        if len(after):
            pulses.append(after[0] - start)
    return errors, CHECKED, min(pulses)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.exists():
        raise RuntimeError(f"no kit standard cells at {stdcells}")
    errors = periods = 0
    pulse = np.inf
    for name, (first, second) in CASES.items():
        wave = simulate(name, first, second, folder, header, netlist, stdcells)
        wrong, checked, shortest = check(wave, first, second, vdd)
        errors += wrong
        periods += checked
        pulse = min(pulse, shortest)
    print(f"ratio_errors = {errors}")
    print(f"periods = {periods}")
    print(f"pulse_ps = {pulse * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, ngspice.SimulationError) as problem:
        print(f"mmd bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
