"""The MMD and div2 driven through vco_buf from a tank swing below the smallest settled one, counting periods of the
wrong length."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import mmd  # noqa: E402
from benches.blocks.context import BenchError, Context  # noqa: E402
from measure import edges, spice  # noqa: E402

F_IN = 3.1e9
# band 15 at vctrl 0.3 V at ss_cold, the least of settled runs of bands 0 and 15 at 0.3 and 0.9 V at the corners
# and crossings
SETTLED_SWING = 0.86
# gate common mode there
VBIAS = 0.31
MARGIN = 0.8
# a tank half at resonance (circuits/vco.spice)
R_TANK = 550
FIRST, SECOND = mmd.CASES["p4_11"]
CHECKED = 12
# a period counts as wrong when its length is this far from its whole number of input cycles
TOLERANCE = 0.25
# 50 steps an input cycle
MAX_STEP = 6.45e-12
VECTORS = ("ck", "ckb", "fdiv", "q", "p0", "p1", "p2", "p3")


def deck(context, stop):
    vdd = context.vdd
    amplitude = MARGIN * SETTLED_SWING / 2
    reset = mmd.RESET_NS * 1e-9
    return f"""* divider drive through vco_buf
{context.includes("mmd")}

Vosc vdd_osc 0 {{vdd}}
Vdd vdd 0 {{vdd}}
Xhi hi vdd 0 sg13g2_tiehi

* the tank's two sides in antiphase
Vtankp tank_p 0 sin({VBIAS} {amplitude:.4f} {F_IN:.4e})
Vtankn tank_n 0 sin({VBIAS} {-amplitude:.4f} {F_IN:.4e})
Rtankp tank_p g_p {R_TANK}
Rtankn tank_n g_n {R_TANK}
Xbuf vdd_osc 0 g_p g_n ck ckb vco_buf
* wire
Cwck ck 0 10f
* wire
Cwckb ckb 0 10f

Vreset reset 0 pwl(0 0 {reset:.3e} 0 {reset + 50e-12:.3e} {{vdd}})
xreset reset_b reset vdd 0 sg13g2_buf_1
xmmd vdd 0 ck p0 p1 p2 p3 fdiv mmd
* p flip-flops and fdiv's loads as in benches/mmd.py
{mmd.flop_lines(FIRST)}
xpfd fbq fbqn fdiv vdd reset_b vdd 0 sg13g2_dfrbp_1
xlogic logicq logicqn fdiv logicqn reset_b vdd 0 sg13g2_dfrbp_1
* wire
Cwdiv fdiv 0 15f

xdiv2 vdd 0 ckb q qb div2
xout vdd 0 q qb out_p out_n ib_cml cml_buf
Xbias vdd 0 hi ib_cp ib_amp ib_cml ib_track bias_cgm
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMamp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMtrack ib_track ib_track 0 0 sg13_lv_nmos w=2u l=1u ng=1

* The TSPC cells have no DC solution of their own at ss and -40 C, so the run starts from uic.
.ic v(vdd)={vdd} v(vdd_osc)={vdd} v(g_p)={VBIAS} v(g_n)={VBIAS} v(tank_p)={VBIAS} v(tank_n)={VBIAS}

.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(ck) v(ckb) v(fdiv) v(q) v(p0) v(p1) v(p2) v(p3)
tran {MAX_STEP:.4g} {stop:.4e} 0 {MAX_STEP:.4g} uic
wrdata divdrive.dat v(ck) v(ckb) v(fdiv) v(q) v(p0) v(p1) v(p2) v(p3)
echo RUN DONE
.endc
.end
"""


def programmed(wave, at, vdd):
    """p from the flip-flops' outputs at one time."""
    p = 0
    for bit in range(4):
        v = float(np.interp(at, wave["time"], wave[f"p{bit}"]))
        if 0.2 * vdd < v < 0.8 * vdd:
            raise ValueError(f"p{bit} at {v:.2f} V is no logic level at {at * 1e9:.2f} ns")
        p |= int(v > vdd / 2) << bit
    return p


def wrong_lengths(rising, cycles, f_in):
    """Periods between successive edges whose length is a quarter cycle or more off its count of input cycles."""
    rising = np.asarray(rising, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if rising.ndim != 1 or not np.all(np.diff(rising) > 0):
        raise ValueError("edges must ascend")
    if cycles.shape != (max(len(rising) - 1, 0),):
        raise ValueError(f"{len(cycles)} expected lengths for {max(len(rising) - 1, 0)} periods")
    lengths = np.diff(rising) * f_in
    return int(np.count_nonzero(np.abs(lengths - cycles) >= TOLERANCE))


def rail_levels(t, v, start, stop, period):
    """Lowest top and highest bottom of a clock over whole input periods from start to stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)) or not np.all(np.diff(t) > 0):
        raise ValueError("a clock needs ascending times and as many finite values")
    count = int((stop - start) / period)
    if count < 1 or start < t[0] or stop > t[-1]:
        raise ValueError(f"no whole period between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    tops, bottoms = [], []
    for k in range(count):
        inside = (t >= start + k * period) & (t < start + (k + 1) * period)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"too few samples in the period at {(start + k * period) * 1e9:.2f} ns")
        tops.append(v[inside].max())
        bottoms.append(v[inside].min())
    return min(tops), max(bottoms)


def count_errors(wave, vdd, stop):
    """Wrong and missing periods of fdiv and of div2's q in a run that ends at stop, the periods there should be,
    and the span over which q was read."""
    time = wave["time"]
    period = 1 / F_IN
    reset = mmd.RESET_NS * 1e-9
    fdiv = edges.crossings(time, wave["fdiv"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > reset][mmd.SKIPPED:mmd.SKIPPED + CHECKED + 1]
    # p set after the previous edge is the one this period must follow
    cycles = [16 + programmed(wave, start - 0.2e-9, vdd) for start in fdiv[:-1]]
    for count in cycles:
        if count - 16 not in (FIRST, SECOND):
            raise ValueError(f"p = {count - 16}, not {FIRST} or {SECOND}")
    errors = CHECKED - len(cycles) + wrong_lengths(fdiv, cycles, F_IN)

    # div2 has no reset, and is read over the MMD's checked span
    start, end = reset + mmd.SKIPPED * 16 * period, stop - period
    expected = int((end - start) * F_IN / 2) - 1
    q = edges.crossings(time, wave["q"], vdd / 2, "rise")
    q = q[(q >= start) & (q <= end)]
    found = max(len(q) - 1, 0)
    errors += max(expected - found, 0) + wrong_lengths(q, np.full(found, 2.0), F_IN)
    return errors, CHECKED + expected, start, end


def measure(context):
    vdd = context.vdd
    period = 1 / F_IN
    reset = mmd.RESET_NS * 1e-9
    stop = reset + (mmd.SKIPPED + CHECKED + 2) * (16 + max(FIRST, SECOND)) * period
    context.run("divdrive", deck(context, stop))
    wave = spice.read_wrdata(context.folder / "divdrive.dat", names=list(VECTORS))
    time = wave["time"]

    errors, periods, start, end = count_errors(wave, vdd, stop)
    ck_top, ck_bottom = rail_levels(time, wave["ck"], start, end, period)
    ckb_top, ckb_bottom = rail_levels(time, wave["ckb"], start, end, period)
    return {"divider_errors": errors, "periods": periods, "ck_top_v": ck_top,
            "ck_bottom_v": ck_bottom, "ckb_top_v": ckb_top, "ckb_bottom_v": ckb_bottom}


def main():
    try:
        context = Context()
        figures = measure(context)
    except (BenchError, ValueError, OSError) as problem:
        print(f"divdrive: {problem}", file=sys.stderr)
        return 1
    print(f"divider_errors = {figures['divider_errors']}")
    print(f"periods = {figures['periods']}")
    for name in ("ck_top_v", "ck_bottom_v", "ckb_top_v", "ckb_bottom_v"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"sim_minutes = {context.minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
