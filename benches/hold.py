"""Drift of vctrl while hold keeps the pump off and the feedback slips against the reference."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402

F_REF = 125e6
# a band 20 MHz above the target at the oscillator, seen through the ratio of 24
F_FB = F_REF + 20e6 / 24
STOP = 2e-6
WINDOW = 1e-6

DECK = """\
* hold, pump held off while the feedback slips
.include {header}
.include {stdcells}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vref ref_src 0 pulse(0 {{vdd}} 1n 50p 50p {ref_high:.5e} {ref_period:.5e})
Vfb fb_src 0 pulse(0 {{vdd}} 1.3n 50p 50p {fb_high:.5e} {fb_period:.5e})
xref ref ref_src vdd 0 sg13g2_buf_4
xfb fb fb_src vdd 0 sg13g2_buf_4
xhold hold vdd 0 sg13g2_tiehi
xen en vdd 0 sg13g2_tiehi

xbias vdd 0 en ib_cp ib_amp ib_cml ib_track bias_cgm
xpfd vdd 0 ref fb hold up upb dn dnb late early pfd
xcp vdd 0 up upb dn dnb pump_out en ib_cp icp0 icp1 cp
xicp0 icp0 vdd 0 sg13g2_tiehi
xicp1 icp1 vdd 0 sg13g2_tielo
* ammeter, the pump's current into the filter
Vpump pump_out vctrl_cp 0
xlf vdd 0 vctrl_cp vctrl hold shift vmid lf
xshift shift vdd 0 sg13g2_tielo
* the oscillator's varactors on vctrl, 2 pF
Cvaractor vctrl 0 2p

* diode loads of the other bias outputs, as in their blocks
xamp_load ib_amp ib_amp 0 0 sg13_lv_nmos w=1u l=2u
xcml_load ib_cml ib_cml 0 0 sg13_lv_nmos w=1u l=2u
xtrack_load ib_track ib_track 0 0 sg13_lv_nmos w=1u l=2u
* logic inputs
xlate_load late_q late_qn ref late vdd vdd 0 sg13g2_dfrbp_1
xearly_load early_q early_qn fb early vdd vdd 0 sg13g2_dfrbp_1

.ic v(vctrl_cp)={{vdd/2}} v(vctrl)={{vdd/2}} v(xlf.zero)={{vdd/2}}
.option method=trap
.tran 10p {stop:.4e} 0 100p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data} v(ref) v(vctrl) i(vpump)
echo RUN DONE
.endc
.end
"""

STDCELLS = ngspice.kit_paths()["stdcells"]


def simulate(folder, header, netlist):
    data = folder / "hold.dat"
    deck = DECK.format(
        header=header, stdcells=STDCELLS, netlist=netlist,
        ref_period=1 / F_REF, ref_high=0.5 / F_REF - 50e-12,
        fb_period=1 / F_FB, fb_high=0.5 / F_FB - 50e-12, stop=STOP, data=data.name)
    try:
        ngspice.run(folder, "hold", deck)
    except ngspice.SimulationError as problem:
        raise RuntimeError(str(problem)) from None
    return read_wrdata(data, ["v(ref)", "v(vctrl)", "i(vpump)"])


def main():
    # one long run, so that it does not end a whole run
    ngspice.QUEUE_CLASS = 0
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = simulate(folder, header, netlist)
    t = wave["time"]
    if t[-1] < STOP * 0.999:
        raise RuntimeError(f"run ended at {t[-1] * 1e6:.3f} us")
    held = t >= STOP - WINDOW
    drift = np.max(np.abs(wave["v(vctrl)"][held] - vdd / 2))

    # pump current averaged over each reference cycle of the window
    edges = crossings(t, wave["v(ref)"], vdd / 2, "rise")
    edges = edges[edges >= STOP - WINDOW]
    if len(edges) < 2:
        raise RuntimeError(f"{len(edges)} reference edges in the last {WINDOW * 1e6:.1f} us")
    current = wave["i(vpump)"]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (current[1:] + current[:-1]))))
    per_cycle = np.diff(np.interp(edges, t, charge)) / np.diff(edges)
    print(f"hold_drift_mv = {drift * 1e3:.3f}")
    print(f"pump_off_ua = {np.max(np.abs(per_cycle)) * 1e6:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as problem:
        print(f"hold bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
