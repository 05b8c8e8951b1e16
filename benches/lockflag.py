"""PFD late and early flags at the largest normal phase error and at a slip."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402

PERIOD = 8e-9
FIRST_EDGE = 5e-9
EDGES = 4
HOLD_RELEASE = 3e-9

# feedback lag in ns (negative leads) and the flags (late, early) it must give
CASES = {
    "lag_0p82": (0.82, (0, 0)),
    "lag_2p5": (2.5, (1, 0)),
    "lead_0p82": (-0.82, (0, 0)),
    "lead_2p5": (-2.5, (0, 1)),
}

DECK = """\
* pfd flags, feedback {lag} ns after the reference
.include {header}
.include {stdcells}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.4e} 50p 50p {high:.4e} {period:.4e})
Vfb fb_src 0 pulse(0 {{vdd}} {fb_delay:.4e} 50p 50p {high:.4e} {period:.4e})
Vhold hold_src 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release_end:.4e} 0)
xref ref ref_src vdd 0 sg13g2_buf_4
xfb fb fb_src vdd 0 sg13g2_buf_4
xhold hold hold_src vdd 0 sg13g2_buf_1

xdut vdd 0 ref fb hold up upb dn dnb late early pfd

* pump switch gates
xup_load vdd up vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xupb_load vdd upb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xdn_load 0 dn 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
xdnb_load 0 dnb 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
* logic inputs
xlate_load late_q late_qn ref late vdd vdd 0 sg13g2_dfrbp_1
xearly_load early_q early_qn ref early vdd vdd 0 sg13g2_dfrbp_1
* wire
Cwlate late 0 10f
* wire
Cwearly early 0 10f

.option method=trap
.tran 5p {stop:.4e} 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data} v(ref) v(fb) v(late) v(early) v(xdut.refd)
echo RUN DONE
.endc
.end
"""

STDCELLS = ngspice.kit_paths()["stdcells"]


def simulate(name, lag_ns, folder, header, netlist):
    lag = lag_ns * 1e-9
    ref_delay = FIRST_EDGE + max(0.0, -lag)
    fb_delay = FIRST_EDGE + max(0.0, lag)
    stop = FIRST_EDGE + abs(lag) + EDGES * PERIOD
    data = folder / f"lockflag_{name}.dat"
    deck = DECK.format(
        lag=lag_ns, header=header, stdcells=STDCELLS, netlist=netlist,
        ref_delay=ref_delay, fb_delay=fb_delay, high=PERIOD / 2 - 50e-12, period=PERIOD,
        release=HOLD_RELEASE, release_end=HOLD_RELEASE + 50e-12, stop=stop, data=data.name)
    try:
        ngspice.run(folder, f"lockflag_{name}", deck)
    except ngspice.SimulationError as problem:
        raise RuntimeError(str(problem)) from None
    return read_wrdata(data, ["v(ref)", "v(fb)", "v(late)", "v(early)", "v(xdut.refd)"])


def flag(wave, name, at, vdd):
    value = np.interp(at, wave["time"], wave[name])
    if 0.2 * vdd < value < 0.8 * vdd:
        raise RuntimeError(f"{name} at {value:.2f} V is no logic level at {at * 1e9:.2f} ns")
    return int(value > vdd / 2)


def read_case(wave, vdd):
    t = wave["time"]
    level = vdd / 2
    ref = crossings(t, wave["v(ref)"], level, "rise")
    fb = crossings(t, wave["v(fb)"], level, "rise")
    sample = crossings(t, wave["v(xdut.refd)"], level, "rise")
    if len(ref) < EDGES or len(fb) < EDGES - 1 or len(sample) < EDGES - 1:
        raise RuntimeError(f"{len(ref)} reference, {len(fb)} feedback and {len(sample)} sample edges")
    # flags as the logic reads them, just before the last reference edge, after two compared cycles
    at = ref[-1] - 0.1e-9
    delays = [s - r for r, s in zip(ref, sample) if r > HOLD_RELEASE]
    return (flag(wave, "v(late)", at, vdd), flag(wave, "v(early)", at, vdd)), float(np.median(delays))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wrong = 0
    delays = []
    for name, (lag_ns, expected) in CASES.items():
        wave = simulate(name, lag_ns, folder, header, netlist)
        flags, delay = read_case(wave, vdd)
        print(f"{name}: late {flags[0]} early {flags[1]}, expected {expected[0]} {expected[1]}", file=sys.stderr)
        wrong += flags != expected
        delays.append(delay)
    print(f"flags_wrong = {wrong}")
    print(f"sample_delay_ns = {np.mean(delays) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as problem:
        print(f"lockflag bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
