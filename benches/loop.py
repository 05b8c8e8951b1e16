"""Closed loop on transistors from the band search's preset."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, power, spice  # noqa: E402

REFERENCE_PERIOD = 8e-9
TARGET = 3.0e9
RATIO = 24
CYCLES = 64
LOCK_CYCLES = 8
START_LAG = 150e-12
MAXSTEP = "6.7p"
KICK = 0.05
VBIAS_START = 0.5

# band search as the logic does it, 1,024 reference cycles a decision
COUNT_HZ = 125e6 * RATIO / 1024
HALF_STEP = 5 * COUNT_HZ

# oscillator-only runs
SETTLE = 200e-9
PRERUN = 30e-9
SHORT = 24e-9
WINDOW = 12e-9
SPAN = 0.1

PROBLEM = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|aborted|timestep too small|no such vector|"
                     r"unable to open|undefined parameter|measure.*failed|too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    pass


def phase_figures(data, vdd):
    """Phase error of each compared edge pair, the first one and the worst of the last cycles, in ps."""
    level = 0.5 * vdd
    ref = edges.crossings(data["time"], data["v(ref)"], level)
    fdiv = edges.crossings(data["time"], data["v(fdiv)"], level)
    error = edges.phase_error(ref, fdiv)
    if len(error) < len(ref) - 1 or len(error) < LOCK_CYCLES + 1:
        raise ValueError(f"{len(error)} compared edge pairs for {len(ref)} reference edges")
    start = abs(error[0]) * 1e12
    lock = abs(edges.worst(error[-LOCK_CYCLES:])) * 1e12
    return error, start, lock


def inner_nodes(path, cell):
    """Nodes of a subcircuit that are not its ports."""
    text = Path(path).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"no subcircuit {cell} in {path}")
    ports = {word.lower() for word in body[1].split() if "=" not in word}
    nodes = set()
    for line in body[2].split("\n"):
        words = line.split(";")[0].split()
        if not words or words[0][0] in "*.+":
            continue
        if words[0][0].lower() == "x":
            named = [word for word in words[1:] if "=" not in word][:-1]
        else:
            named = words[1:3]
        nodes.update(word.lower() for word in named)
    return sorted(nodes - ports - {"0"})


class Bench:
    def __init__(self):
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        self.amp_nodes = ["vbias"] + [f"xamp.{node}" for node in inner_nodes(ROOT / "circuits/vco_amp.spice", "vco_amp")]

    def includes(self, parents):
        lines = [f'.include "{self.header}"', f'.include "{self.stdcells}"', f'.include "{self.netlist}"']
        return "\n".join(lines + [f'.include "{ROOT / "circuits" / parent}.spice"' for parent in parents])

    def run(self, name, text):
        """Runs one deck, returns the CPU minutes it took."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(self.folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before) / 60
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp")
        problem = PROBLEM.search((self.folder / f"{name}.log").read_text())
        if problem:
            raise BenchError(f"'{problem[0].strip()}' in {name}.log")
        return minutes

    def bits(self, band):
        return " ".join("hi" if band >> bit & 1 else "lo" for bit in range(4))

    # oscillator alone, loaded by the dividers and the output buffer as in the loop

    def oscillator_deck(self, band, vctrl, preset, kick, analysis):
        settled = "\n".join(f".ic v(xvco.{node})={value:.6g}" for node, value in preset.items())
        return f"""* oscillator, band {band}, vctrl {vctrl:.4f} V
{self.includes(["vco", "mmd"])}

Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6f}
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo

Xbias vdd 0 hi ib_cp ib_amp ib_cml bias_cgm
Xvco vdd 0 hi vctrl {self.bits(band)} ib_amp ck ckb vco
Xmmd vdd 0 ck lo lo lo hi fdiv mmd
Xdiv2 vdd 0 ckb q qb div2
Xout vdd 0 q qb out_p out_n ib_cml cml_buf

* pump bias input, fdiv clock tree root, output receiver
XMload ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=2u ng=1
Xfdiv_load fdiv_load fdiv vbench 0 sg13g2_buf_2
Cout_p out_p 0 150f
Cout_n out_n 0 150f

{settled}
* The dividers find no operating point with their clock at mid-rail, so ck and ckb start low.
{kick}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

    def oscillator(self, name, band, vctrl, stop, preset):
        preset = preset or {"vbias": VBIAS_START * self.vdd}
        vbias = preset["vbias"]
        kick = f".ic v(xvco.g_p)={vbias + KICK:.6g} v(xvco.g_n)={vbias - KICK:.6g} v(ck)=0 v(ckb)=0"
        vectors = " ".join(f"v(xvco.{node})" for node in self.amp_nodes)
        analysis = f"tran {MAXSTEP} {stop:.6g} 0 {MAXSTEP}\nwrdata {name}.dat v(ck) {vectors}"
        self.run(name, self.oscillator_deck(band, vctrl, preset, kick, analysis))

        data = spice.read_wrdata(self.folder / f"{name}.dat", names=["v(ck)"] + [f"v(xvco.{node})" for node in self.amp_nodes])
        window = data["time"] > stop - WINDOW
        frequency = edges.frequency(data["time"][window], data["v(ck)"][window], 0.5 * self.vdd)
        late = data["time"] > stop - 4e-9
        settled = {node: float(np.mean(data[f"v(xvco.{node})"][late])) for node in self.amp_nodes}
        return frequency, settled

    def preset(self):
        """Binary band search at vdd/2, MSB first, then the lock point of the chosen band."""
        # Each short run starts from the amplitude loop's state settled in the first run. Its frequency then
        # still moves with the amplitude, so the slope comes from two short runs and the lock point from a
        # settled run at the chosen band, whose end state also presets the loop.
        middle = 0.5 * self.vdd
        band, settled, log = 0, {}, []
        for bit in (3, 2, 1, 0):
            trial = band | 1 << bit
            if settled:
                frequency, _ = self.oscillator(f"band{bit}", trial, middle, SHORT, settled)
            else:
                frequency, settled = self.oscillator(f"band{bit}", trial, middle, SETTLE, {})
            log.append(f"band {trial:2d} at {middle:.3f} V: {frequency / 1e9:.4f} GHz")
            if frequency >= TARGET - HALF_STEP:
                band = trial

        low, _ = self.oscillator("slope_low", band, middle - SPAN, SHORT, settled)
        high, _ = self.oscillator("slope_high", band, middle + SPAN, SHORT, settled)
        slope = (high - low) / (2 * SPAN)
        log.append(f"band {band:2d}: {low / 1e9:.4f} GHz at {middle - SPAN:.3f} V, {high / 1e9:.4f} GHz at {middle + SPAN:.3f} V")
        if slope <= 0:
            raise BenchError(f"frequency does not rise with vctrl in band {band}")
        estimate = middle - SPAN + (TARGET - low) / slope

        frequency, settled = self.oscillator("lock", band, estimate, SETTLE, settled)
        vctrl = estimate + (TARGET - frequency) / slope
        log.append(f"band {band:2d} settled: {frequency / 1e9:.4f} GHz at {estimate:.4f} V, lock point {vctrl:.4f} V")
        (self.folder / "preset.txt").write_text("\n".join(log) + "\n")
        return band, vctrl, slope, settled

    # closed loop

    def loop_deck(self, name, band, vctrl, preset, reference, stop):
        settled = "\n".join(f".ic v(xpll.xvco.{node})={value:.6g}" for node, value in preset.items())
        vbias = preset["vbias"]
        return f"""* closed loop, band {band}, p = 8
{self.includes(["vco", "mmd", "pll"])}

* the IP on vdd, the bench's own cells on vbench
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}

* reference
{reference}

* band and p = 8 from tie cells, enabled, not held
Xhi hi vbench 0 sg13g2_tiehi
Xlo lo vbench 0 sg13g2_tielo
Xpll vdd vdd 0 ref hi lo lo {self.bits(band)} lo lo lo hi hi lo out_p out_n fdiv late early pll

* output receiver, clock tree root on fdiv, flag inputs on late and early
Cout_p out_p 0 150f
Cout_n out_n 0 150f
Xfdiv_load fdiv_load fdiv vbench 0 sg13g2_buf_2
Xlate_load late_load late vbench 0 sg13g2_inv_1
Xearly_load early_load early vbench 0 sg13g2_inv_1

* filter at the lock point, amplitude loop at its settled point, and a kick
.ic v(xpll.vctrl_cp)={vctrl:.6g} v(xpll.vctrl)={vctrl:.6g} v(xpll.xlf.zero)={vctrl:.6g}
{settled}
* The dividers find no operating point with their clock at mid-rail, so ck and ckb start low.
.ic v(xpll.xvco.g_p)={vbias + KICK:.6g} v(xpll.xvco.g_n)={vbias - KICK:.6g} v(xpll.ck)=0 v(xpll.ckb)=0

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {MAXSTEP} {stop:.6g} 0 {MAXSTEP}
wrdata {name}.dat v(ref) v(fdiv) v(xpll.vctrl) v(xpll.vctrl_cp) i(vdd)
.endc
.end
"""

    def closed_loop(self, band, vctrl, preset):
        # The divider's first cycles after start-up are short. In the pre-run the reference buffer follows fdiv,
        # so the pump sees only short pulses and vctrl stays at its preset, and the run shows where fdiv settles
        # into whole cycles.
        follow = "* fdiv through the reference buffer, so the pump stays nearly idle\nXrefbuf ref fdiv vbench 0 sg13g2_buf_4"
        self.run("prerun", self.loop_deck("prerun", band, vctrl, preset, follow, PRERUN))
        data = spice.read_wrdata(self.folder / "prerun.dat", names=["v(ref)", "v(fdiv)"])
        fdiv = edges.crossings(data["time"], data["v(fdiv)"], 0.5 * self.vdd)
        ref = edges.crossings(data["time"], data["v(ref)"], 0.5 * self.vdd)
        after = np.searchsorted(ref, fdiv)
        paired = after < len(ref)
        if len(fdiv) < 3 or paired.sum() < 2:
            raise BenchError(f"pre-run gave {len(fdiv)} feedback edges and {len(ref)} reference edges")
        delay = float(np.median(ref[after[paired]] - fdiv[paired]))
        if not 0 < delay < 0.5e-9:
            raise BenchError(f"reference buffer delay of {delay * 1e12:.0f} ps in the pre-run")
        whole = np.abs(np.diff(fdiv) - REFERENCE_PERIOD) < 0.5 / TARGET
        settled = [index for index in range(len(whole)) if whole[index:].all()]
        if not settled:
            raise BenchError(f"fdiv never runs at the reference period in the pre-run: {np.diff(fdiv) * 1e9} ns")

        # Reference edges 150 ps ahead of each start-up edge and of the first whole cycle, then every 8 ns.
        # The source's 50 ps ramp crosses mid-rail 25 ps after it starts.
        rises = list(fdiv[:settled[0] + 1] - START_LAG - delay - 25e-12)
        while rises[-1] < rises[settled[0]] + CYCLES * REFERENCE_PERIOD:
            rises.append(rises[-1] + REFERENCE_PERIOD)
        if rises[0] < 100e-12:
            raise BenchError(f"the first feedback edge at {fdiv[0] * 1e12:.0f} ps leaves no room for the reference")
        points = [(0.0, 0.0)]
        for this, following in zip(rises, rises[1:] + [rises[-1] + REFERENCE_PERIOD]):
            high = min(0.5 * REFERENCE_PERIOD, 0.5 * (following - this))
            points += [(this, 0.0), (this + 50e-12, self.vdd), (this + high, self.vdd), (this + high + 50e-12, 0.0)]
        pwl = "\n".join("+ " + " ".join(f"{time:.6g} {level:.4g}" for time, level in points[start:start + 8])
                        for start in range(0, len(points), 8))
        source = f"""* 125 MHz reference with 50 ps edges, through a kit buffer
Vref refsource 0 pwl(
{pwl} )
Xrefbuf ref refsource vbench 0 sg13g2_buf_4"""
        stop = rises[-1] + 0.5e-9
        return self.run("loop", self.loop_deck("loop", band, vctrl, preset, source, stop))

    def figures(self):
        data = spice.read_wrdata(self.folder / "loop.dat", names=["v(ref)", "v(fdiv)", "i(vdd)"])
        _, start, lock = phase_figures(data, self.vdd)
        ref = edges.crossings(data["time"], data["v(ref)"], 0.5 * self.vdd)
        mean_power = power.average_power(data["time"], -data["i(vdd)"], self.vdd, ref[-1 - LOCK_CYCLES], ref[-1])
        return start, lock, mean_power * 1e3


def main():
    bench = Bench()
    try:
        band, vctrl, slope, preset = bench.preset()
        print(f"preset_band = {band}")
        print(f"preset_vctrl_v = {vctrl:.4f}")
        print(f"kvco_mhz_v = {slope / 1e6:.1f}")
        sys.stdout.flush()
        minutes = bench.closed_loop(band, vctrl, preset)
        start, lock, mean_power = bench.figures()
    except (BenchError, ValueError, OSError, KeyError) as problem:
        print(f"loop bench: {problem}", file=sys.stderr)
        return 1
    print(f"start_error_ps = {start:.1f}")
    print(f"lock_error_ps = {lock:.1f}")
    print(f"power_mw = {mean_power:.2f}")
    print(f"sim_minutes = {minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
