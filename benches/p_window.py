"""The divider's sampling window of p: how late after fout's rising edge p may settle, and how early it may change.

At each corner:  python3 benches/p_window.py, under signoff sim signoff/characterise.toml p_window --corner C
Then once:       python3 benches/p_window.py --collect TT_RUN_DIR SS_RUN_DIR FF_RUN_DIR, which writes flow/p_window.tcl

p comes from one flip-flop that toggles on fout, through kit delay cells and inverters loaded by a capacitance, and
every bit flips at each change. A first deck runs that chain alone, so that each divider run can aim its delay.
A change launched at one edge governs the period that starts at the next edge while it lands early enough (lag 1),
and the period after that when it lands just before or after the next edge (lag 2). The settle bound is bisected
with lag 1 and the hold bound with lag 2, for both cases, and every figure is read from the waveforms.
"""

import json
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import mmd  # noqa: E402
from benches.blocks.context import BenchError, Context  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402

F_IN = 3.175e9
# the flow's clock period, the shortest divider period
SHORTEST = 20 / F_IN
CHECKED = 5
STEPS = 6
CORNERS = ("tt", "ss", "ff")
RESULT = "p_window.json"
TCL = ROOT / "flow" / "p_window.tcl"

# Brackets, the passing end first: how long before the edge of the period it governs a change settles (settle
# runs), and how long after that edge the next change moves (hold runs).
SETTLE_LEADS = (5.1e-9, 3.9e-9)
HOLD_LAGS = (0.5e-9, -0.5e-9)
# The run starts from uic. The divider leaves its start-up within RELEASE, and the chain's cells settle within
# about the chain's delay, so reset is released at RELEASE or FLUSH after the longest aim of a bisection.
RELEASE = 8e-9
FLUSH = 2e-9

LOADED = 6
LOADS = (0.0, 30e-15, 60e-15, 90e-15, 120e-15, 150e-15)
DELAY_PAIRS = 4
# the four bits of one change cross within this of each other
GROUP = 0.3e-9
# the toggle flip-flop moves within this after its clock edge
CLOCK_TO_Q = 1e-9
# p's changes follow the flip-flop's moves by delays that differ by less than this
CHAIN_SPREAD = 2e-9
VECTORS = ("fin", "fdiv", "toggle", "p0", "p1", "p2", "p3")


class WindowError(Exception):
    pass


def chain_lines(tag, clock, pairs, load):
    """Toggle flip-flop on clock, pairs of delay cells, LOADED inverters each loaded by load, and a buffer to t{tag}.
    An inverter follows each delay cell, so that each pair passes one rising and one falling edge and the
    difference between them does not add up along the chain."""
    lines = [f"xtoggle{tag} toggle{tag} togglen{tag} {clock} togglen{tag} reset_b vdd 0 sg13g2_dfrbp_1"]
    node = f"toggle{tag}"
    for cell in range(2 * pairs):
        lines.append(f"xdelay{tag}_{cell} delay{tag}_{cell} {node} vdd 0 sg13g2_dlygate4sd3_1")
        lines.append(f"xturn{tag}_{cell} turn{tag}_{cell} delay{tag}_{cell} vdd 0 sg13g2_inv_1")
        node = f"turn{tag}_{cell}"
    for stage in range(LOADED):
        lines.append(f"xslow{tag}_{stage} slow{tag}_{stage} {node} vdd 0 sg13g2_inv_1")
        lines.append(f"Cslow{tag}_{stage} slow{tag}_{stage} 0 {load:.4e}")
        node = f"slow{tag}_{stage}"
    lines.append(f"xsharp{tag} t{tag} {node} vdd 0 sg13g2_buf_2")
    return lines


def chain_start(tag, pairs):
    """Levels of the chain's nodes after reset, as shares of vdd, for a run that starts from uic."""
    levels = {f"toggle{tag}": 0, f"togglen{tag}": 1, f"t{tag}": 0}
    for cell in range(2 * pairs):
        levels[f"delay{tag}_{cell}"] = cell % 2
        levels[f"turn{tag}_{cell}"] = (cell + 1) % 2
    levels.update({f"slow{tag}_{stage}": (stage + 1) % 2 for stage in range(LOADED)})
    return levels


CHAIN_DECK = """\
* p chain alone, toggle flip-flops on a clean clock: loaded inverters at {count} loads, and {pairs} pairs of delay cells
.include "{header}"
.include "{stdcells}"

Vdd vdd 0 {{vdd}}
Vclock clock 0 pulse(0 {{vdd}} 1n 50p 50p 8n 16n)
Vreset reset 0 pwl(0 0 0.5n 0 0.55n {{vdd}})
xreset reset_b reset vdd 0 sg13g2_buf_1
{lines}

.option method=trap
.control
set num_threads=1
set wr_singlescale
save {saved}
tran 5p 50n 0 20p
wrdata chain.dat {saved}
echo RUN DONE
.endc
.end
"""


def chain_deck(header, stdcells):
    lines = []
    for index, load in enumerate(LOADS):
        lines += chain_lines(f"c{index}", "clock", 0, load)
    lines += chain_lines("d", "clock", DELAY_PAIRS, 0.0)
    saved = " ".join(["v(clock)"] + [f"v(tc{index})" for index in range(len(LOADS))] + ["v(td)"])
    return CHAIN_DECK.format(count=len(LOADS), pairs=DELAY_PAIRS, header=header, stdcells=stdcells,
                             lines="\n".join(lines), saved=saved)


def launch_delay(t, clock, out, level):
    """Mean delay from a rising clock edge to the next move of out, rising and falling moves weighed alike."""
    edges = crossings(t, clock, level, "rise")
    means = []
    for edge in ("rise", "fall"):
        moves = crossings(t, out, level, edge)
        if len(moves) == 0:
            raise WindowError(f"a chain's output did not {edge}")
        launched = np.searchsorted(edges, moves) - 1
        if np.any(launched < 0) or len(np.unique(launched)) != len(launched):
            raise WindowError("a chain moved with no clock edge before it, or twice for one")
        means.append(float(np.mean(moves - edges[launched])))
    return 0.5 * sum(means)


def calibrate(wave, vdd):
    """Delay from the clock edge to t at each load with no delay cell, and the delay of a pair of delay cells."""
    t = wave["time"]
    delays = np.array([launch_delay(t, wave["clock"], wave[f"tc{index}"], vdd / 2) for index in range(len(LOADS))])
    if not np.all(np.diff(delays) > 0):
        raise WindowError("the chain's delay does not rise with its load")
    pair = (launch_delay(t, wave["clock"], wave["td"], vdd / 2) - delays[0]) / DELAY_PAIRS
    if pair <= 0:
        raise WindowError("delay cells that take no time")
    return delays, pair


class Chain:
    """Delay of the chain from its clock edge to t, by pairs of delay cells and load, from the run of the chain
    alone."""

    def __init__(self, delays, pair):
        self.delays = np.asarray(delays, dtype=float)
        self.pair = float(pair)

    def pairs(self, low, high):
        """Pairs of delay cells with which the loads reach from low to high."""
        pairs = max(int(np.floor((low - self.delays[0]) / self.pair)), 0)
        reach = self.delays[[0, -1]] + pairs * self.pair
        if reach[0] > low or reach[1] < high:
            raise WindowError(f"the chain reaches {reach[0] * 1e9:.2f} to {reach[1] * 1e9:.2f} ns, "
                              f"not {low * 1e9:.2f} to {high * 1e9:.2f} ns")
        return pairs

    def load(self, pairs, delay):
        aimed = delay - pairs * self.pair
        if not self.delays[0] <= aimed <= self.delays[-1]:
            raise WindowError(f"no load gives {delay * 1e9:.2f} ns with {pairs} pairs of delay cells")
        return float(np.interp(aimed, self.delays, LOADS))


DECK = """\
* p window, p {first} and {second} in turn through {pairs} pairs of delay cells and {load_ff:.1f} fF on each loaded inverter
.include "{header}"
.include "{stdcells}"
.include "{netlist}"
.include "{root}/circuits/mmd.spice"

""" + mmd.DIVIDER + """
* p toggling on fdiv through the chain, the bits high after reset through one inverter from t, the others two
{chain}
xtn tn t vdd 0 sg13g2_inv_1
{bits}
""" + mmd.FDIV_LOADS + """
* The TSPC cells have no operating point of their own, so the run starts from uic with the chain at rest.
.ic v(vdd)={{vdd}} v(xdut.hi)={{vdd}} v(reset)=0 v(reset_b)=0 {start}
.option method=trap
.control
set num_threads=1
set wr_singlescale
save {saved}
tran 5p {stop:.4e} 0 20p uic
wrdata {data} {saved}
echo RUN DONE
.endc
.end
"""


def deck(paths, vdd, first, second, pairs, load, reset, stop, data):
    period = 1 / F_IN
    bits, levels = [], chain_start("", pairs)
    levels["tn"] = 1
    for bit in range(4):
        high = (first >> bit) & 1
        bits.append(f"xp{bit} p{bit} {'t' if high else 'tn'} vdd 0 sg13g2_inv_1")
        levels[f"p{bit}"] = high
    start = " ".join(f"v({node})={vdd * level:.3f}" for node, level in levels.items())
    return DECK.format(
        first=first, second=second, pairs=pairs, load_ff=load * 1e15, header=paths["header"],
        stdcells=paths["stdcells"], netlist=paths["netlist"], root=ROOT, high=period / 2 - 20e-12, period=period,
        reset=reset, release=reset + 50e-12, chain="\n".join(chain_lines("", "fdiv", pairs, load)),
        bits="\n".join(bits), start=start, saved=" ".join(f"v({name})" for name in VECTORS), stop=stop, data=data)


def programmed(t, bits, at, vdd):
    p = 0
    for bit, wave in enumerate(bits):
        v = float(np.interp(at, t, wave))
        if 0.2 * vdd < v < 0.8 * vdd:
            raise WindowError(f"p{bit} at {v:.2f} V is no logic level at {at * 1e9:.2f} ns")
        p |= int(v > vdd / 2) << bit
    return p


def changes(t, bits, level, after):
    """Earliest and latest crossing of each change of p after a time, every bit moving within GROUP of the first.
    A change that the run's end cuts short is left out."""
    moves = sorted((time, bit) for bit, wave in enumerate(bits) for time in crossings(t, wave, level, "both")
                   if time > after)
    groups = []
    for time, bit in moves:
        if groups and time - groups[-1][0][0] < GROUP:
            groups[-1].append((time, bit))
        else:
            groups.append([(time, bit)])
    if groups and len(groups[-1]) < len(bits) and groups[-1][0][0] > t[-1] - GROUP:
        groups.pop()
    for group in groups:
        moved = sorted(bit for _, bit in group)
        if moved != list(range(len(bits))):
            raise WindowError(f"p bits {moved} moved without the others at {group[0][0] * 1e9:.3f} ns")
    return np.array([[group[0][0], group[-1][0]] for group in groups]).reshape(-1, 2)


def window(wave, vdd, first, second, lag, start):
    """Ratio errors of CHECKED periods when the change launched at each fout edge, from the first after start,
    governs the period that begins lag edges later. The first period checked is the last that p's value from reset
    governs. lead is how long before the edge of its period a governing change's last bit crossed, and lag how long
    after that edge the next change's first bit crossed (negative: before it). In a run with no error, lead is the
    least, and lag the least of the changes to either value, the greater of the two. Otherwise both are those of
    the first wrong period. delay is the governing change's last crossing after the edge that launched it, the
    greatest or the first wrong period's. The period that p's value from reset governs has no lead or delay."""
    t = wave["time"]
    level = vdd / 2
    bits = [wave[f"p{bit}"] for bit in range(4)]
    edges = crossings(t, wave["fdiv"], level, "rise")
    edges = edges[edges > start]
    inputs = crossings(t, wave["fin"], level, "rise")
    toggles = crossings(t, wave["toggle"], level, "both")
    toggles = toggles[toggles > start]
    moved = changes(t, bits, level, start)
    if len(toggles) == 0:
        raise WindowError("the toggle flip-flop never moved")
    launched = np.searchsorted(edges, toggles) - 1
    if np.any(launched < 0) or np.any(toggles - edges[launched] > CLOCK_TO_Q) or np.any(np.diff(launched) != 1):
        raise WindowError("the toggle flip-flop did not move once at each fout edge")
    edges = edges[launched[0]:]
    last = lag + CHECKED - 1
    if len(edges) < last + 1:
        raise WindowError(f"only {len(edges)} fout edges from the first that moved the flip-flop")
    if len(moved) < last:
        raise WindowError(f"the run ends after {len(moved)} changes of p, before the last checked period's next")
    if len(moved) > len(toggles):
        raise WindowError(f"p changed {len(moved)} times for {len(toggles)} moves of the flip-flop")
    through = moved[:, 0] - toggles[:len(moved)]
    if np.any(through <= 0) or np.ptp(through) > CHAIN_SPREAD:
        raise WindowError("p's changes do not follow the flip-flop's moves one for one")

    periods = []
    for m in range(lag - 1, last):
        k = m - lag
        if k < 0:
            value = programmed(t, bits, 0.5 * (start + moved[0, 0]), vdd)
            lead = delay = None
        else:
            value = programmed(t, bits, 0.5 * (moved[k, 1] + moved[k + 1, 0]), vdd)
            lead, delay = float(edges[m] - moved[k, 1]), float(moved[k, 1] - edges[k])
        expected = second if k % 2 == 0 else first
        if value != expected:
            raise WindowError(f"p = {value} after change {k}, not {expected}")
        count = int(np.count_nonzero((inputs > edges[m]) & (inputs <= edges[m + 1])))
        periods.append({"wrong": count != 16 + value, "lead": lead, "lag": float(moved[k + 1, 0] - edges[m]),
                        "delay": delay})
    wrong = [period for period in periods if period["wrong"]]
    if wrong:
        figures = {name: wrong[0][name] for name in ("lead", "lag", "delay")}
    else:
        # a change to second and one to first move the bits the other way, so each way has its own least lag
        ways = [[period["lag"] for index, period in enumerate(periods) if index % 2 == way] for way in (0, 1)]
        figures = {"lead": min(period["lead"] for period in periods if period["lead"] is not None),
                   "lag": max(min(lags) for lags in ways),
                   "delay": max(period["delay"] for period in periods if period["delay"] is not None)}
    return {"errors": len(wrong), "periods": len(periods), **figures}


def bisect(trial, passing, failing, steps=STEPS):
    """A fixed number of halvings between an aim that passes and one that fails; the last run either way."""
    passed = failed = None
    for _ in range(steps):
        middle = 0.5 * (passing + failing)
        record = trial(middle)
        if record["errors"] == 0:
            passing, passed = middle, record
        else:
            failing, failed = middle, record
    if passed is None or failed is None:
        outcome = "passed" if failed is None else "failed"
        raise WindowError(f"every run {outcome}, so the bound lies outside the bracket")
    return passed, failed


class Bench:
    def __init__(self, context):
        self.context = context
        self.paths = {"header": context.header, "stdcells": context.stdcells, "netlist": context.netlist}
        self.minutes = 0.0
        self.records = []
        self._adding = threading.Lock()

    def run(self, folder, name, text):
        folder.mkdir(parents=True, exist_ok=True)
        try:
            _, minutes = ngspice.run(folder, name, text)
        except ngspice.SimulationError as problem:
            raise WindowError(str(problem)) from None
        with self._adding:
            self.minutes += minutes

    def chain(self):
        folder = self.context.folder / "chain"
        self.run(folder, "chain", chain_deck(self.context.header, self.context.stdcells))
        names = ["clock"] + [f"tc{index}" for index in range(len(LOADS))] + ["td"]
        return Chain(*calibrate(read_wrdata(folder / "chain.dat", names), self.context.vdd))

    def bound(self, chain, kind, case):
        first, second = mmd.CASES[case]
        if kind == "settle":
            period, lag = (16 + min(first, second)) / F_IN, 1
            aims = [period - lead for lead in SETTLE_LEADS]
        else:
            period, lag = (16 + max(first, second)) / F_IN, 2
            aims = [period + lag_aim for lag_aim in HOLD_LAGS]
        pairs = chain.pairs(min(aims), max(aims))
        reset = max(RELEASE, max(aims) + FLUSH)
        stop = reset + (CHECKED + lag + 1) * (16 + max(first, second)) / F_IN + 1e-9
        folder = self.context.folder / f"{kind}_{case}"
        steps = []

        def trial(aim):
            load = chain.load(pairs, aim)
            name = f"step{len(steps) + 1}"
            self.run(folder, name, deck(self.paths, self.context.vdd, first, second, pairs, load, reset, stop,
                                        f"{name}.dat"))
            record = window(read_wrdata(folder / f"{name}.dat", list(VECTORS)), self.context.vdd, first, second,
                            lag, reset + 50e-12)
            record.update(bound=kind, case=case, run=f"{folder.name}/{name}", aim_ns=aim * 1e9, pairs=pairs,
                          load_ff=load * 1e15)
            steps.append(record)
            return record

        passed, failed = bisect(trial, *aims)
        with self._adding:
            self.records += steps
        key = "lead" if kind == "settle" else "lag"
        if failed[key] is None:
            raise WindowError(f"{kind} of {case}: the period that p's value from reset governs came out wrong")
        if failed[key] >= passed[key]:
            raise WindowError(f"{kind} of {case}: a run failed with a {key} of {failed[key] * 1e9:.3f} ns and "
                              f"one passed with {passed[key] * 1e9:.3f} ns")
        return passed, failed

    def measure(self):
        chain = self.chain()
        jobs = [(kind, case) for kind in ("settle", "hold") for case in mmd.CASES]
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = {job: pool.submit(self.bound, chain, *job) for job in jobs}
            bounds = {job: future.result() for job, future in futures.items()}
        settle = max(mmd.CASES, key=lambda case: bounds["settle", case][0]["lead"])
        hold = max(mmd.CASES, key=lambda case: bounds["hold", case][0]["lag"])
        passed, failed = bounds["settle", settle]
        result = {
            "corner": self.context.corner, "input_ghz": F_IN / 1e9, "source": provenance(),
            "settle_ns": (SHORTEST - passed["lead"]) * 1e9, "settle_case": settle,
            "settle_resolution_ps": (passed["lead"] - failed["lead"]) * 1e12,
        }
        passed, failed = bounds["hold", hold]
        result.update(hold_ns=passed["lag"] * 1e9, hold_case=hold,
                      hold_resolution_ps=(passed["lag"] - failed["lag"]) * 1e12)
        for (kind, case), (passed, failed) in bounds.items():
            key = "lead" if kind == "settle" else "lag"
            result[f"{kind}_{key}_{case}_ns"] = passed[key] * 1e9
        result.update(chain_delays_ns=[delay * 1e9 for delay in chain.delays], delay_pair_ns=chain.pair * 1e9,
                      runs=sorted(self.records, key=lambda record: record["run"]), cpu_minutes=self.minutes)
        return result


def provenance():
    """The commit that the runs were made on, and whether the divider or this bench differed from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "circuits",
                                  "benches/p_window.py", "benches/mmd.py"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"the working tree on {head}" if changed else f"commit {head}"


FIGURES = ("settle_ns", "hold_ns", "settle_resolution_ps", "hold_resolution_ps", "input_ghz")


def tcl_text(results):
    """flow/p_window.tcl from each corner's run folder and result."""
    folders = ", ".join(str(results[corner][0]) for corner in CORNERS)
    sources = sorted({results[corner][1]["source"] for corner in CORNERS})
    lines = [f"# Generated by benches/p_window.py --collect from the runs in {folders}, on {' and '.join(sources)}.",
             "# The divider's sampling window of p[3:0], on the transistors of tspc23 with the kit's cells, all four",
             f"# bits moving together, with a {F_IN / 1e9:g} GHz input. Times are in ns after fout's rising edge",
             "# (50 % of vdd) at the logic's clock pin. settle_ns is the latest time at which p may settle for a",
             f"# period of 20 input cycles ({SHORTEST * 1e9:.4f} ns), hold_ns the earliest at which it may change",
             "# (negative: before the edge), and resolution_ps the last step of the bisection of each. As output",
             "# delays against clk_div, -max is period_ns less settle_ns and -min is the negative of hold_ns.",
             f"set p_window(input_ghz) {F_IN / 1e9:g}",
             f"set p_window(period_ns) {SHORTEST * 1e9:.4f}"]
    for corner in CORNERS:
        result = results[corner][1]
        for name, digits in (("settle_ns", 3), ("hold_ns", 3), ("settle_resolution_ps", 0),
                             ("hold_resolution_ps", 0)):
            lines.append(f"set p_window({corner},{name}) {result[name]:.{digits}f}")
    return "\n".join(lines) + "\n"


def collect(folders, target=TCL):
    """Reads each corner's result and writes the Tcl file, only when tt, ss and ff are all there and whole."""
    results = {}
    for folder in folders:
        path = Path(folder) / RESULT
        if not path.exists():
            raise WindowError(f"no {RESULT} in {folder}")
        try:
            result = json.loads(path.read_text())
        except json.JSONDecodeError as problem:
            raise WindowError(f"{path}: {problem}") from None
        corner = result.get("corner") if isinstance(result, dict) else None
        if corner not in CORNERS:
            raise WindowError(f"{path} is of corner {corner!r}, not one of {', '.join(CORNERS)}")
        if corner in results:
            raise WindowError(f"two runs of corner {corner}")
        for name in FIGURES:
            value = result.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise WindowError(f"{path} has no figure {name}")
        if abs(result["input_ghz"] - F_IN / 1e9) > 1e-9:
            raise WindowError(f"{path} was run at {result['input_ghz']} GHz, not {F_IN / 1e9:g}")
        if not isinstance(result.get("source"), str):
            raise WindowError(f"{path} does not say which tree it was run on")
        results[corner] = (folder, result)
    missing = [corner for corner in CORNERS if corner not in results]
    if missing:
        raise WindowError(f"no run of corner {', '.join(missing)}")
    text = tcl_text(results)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return text


def main(arguments):
    try:
        if arguments[:1] == ["--collect"]:
            print(collect(arguments[1:]), end="")
            return 0
        if arguments:
            raise WindowError(f"unknown arguments {' '.join(arguments)}")
        context = Context()
        result = Bench(context).measure()
        (context.folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    except (BenchError, WindowError, ValueError, OSError) as problem:
        print(f"p_window: {problem}", file=sys.stderr)
        return 1
    for name in ("settle_ns", "hold_ns"):
        print(f"{name} = {result[name]:.3f}")
    for name in ("settle_resolution_ps", "hold_resolution_ps"):
        print(f"{name} = {result[name]:.1f}")
    for case in mmd.CASES:
        print(f"settle_lead_{case}_ns = {result[f'settle_lead_{case}_ns']:.3f}")
        print(f"hold_lag_{case}_ns = {result[f'hold_lag_{case}_ns']:.3f}")
    print(f"runs = {len(result['runs']) + 1}")
    print(f"sim_minutes = {result['cpu_minutes']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
