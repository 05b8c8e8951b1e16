"""Pump, PFD and filter figures for the loop model, each from a short run at the bench's corner."""

import numpy as np
from scipy.optimize import least_squares

from benches.blocks.context import BenchError
from measure import ngspice
from measure.edges import crossings
from measure.spice import read_wrdata

CODES = (0, 1, 2, 3)
REFERENCE_PERIOD = 8e-9
CYCLES = 4
SETTLE_CYCLES = 1
PHASES = (-50e-12, 50e-12)
NOMINAL_UNIT = 45e-6


def bits(code):
    return ("hi" if code & 1 else "lo"), ("hi" if code & 2 else "lo")


def _sources(vdd):
    return f"""Vdd vdd 0 {vdd:.6g}
Vbench vbench 0 {vdd:.6g}
xhi hi vbench 0 sg13g2_tiehi
xlo lo vbench 0 sg13g2_tielo
"""


def _pump(name, up, dn, code, out):
    """A pump with its own bias, switches driven by kit cells."""
    icp0, icp1 = bits(code)
    upb = "lo" if up == "hi" else "hi"
    dnb = "lo" if dn == "hi" else "hi"
    return f"""xbias_{name} vdd 0 hi ib_{name} ib_amp_{name} ib_cml_{name} ib_track_{name} bias_cgm
xamp_{name} ib_amp_{name} ib_amp_{name} 0 0 sg13_lv_nmos w=1u l=2u ng=1
xtrack_{name} ib_track_{name} ib_track_{name} 0 0 sg13_lv_nmos w=1u l=2u ng=1
xcml_{name} ib_cml_{name} ib_cml_{name} 0 0 sg13_lv_nmos w=1u l=2u ng=1
xcp_{name} vdd 0 {up} {upb} {dn} {dnb} {out} hi ib_{name} {icp0} {icp1} cp
"""


def currents(context, vctrl):
    """Up and down current of each code, in A, into vctrl held by a source, from one operating point."""
    body = []
    probes = []
    for code in CODES:
        body.append(f"Vup{code} up{code} vctrl 0")
        body.append(_pump(f"u{code}", "hi", "lo", code, f"up{code}"))
        body.append(f"Vdn{code} dn{code} vctrl 0")
        body.append(_pump(f"d{code}", "lo", "hi", code, f"dn{code}"))
        probes += [f"up{code}", f"dn{code}"]
    echoes = "\n".join(f"echo I{probe} $&i(v{probe})" for probe in probes)
    deck = f"""* pump currents of every code at vctrl {vctrl:.4f} V
{context.includes()}
{_sources(context.vdd)}
Vctrl vctrl 0 {vctrl:.6g}
{chr(10).join(body)}
* The first direct operating point sees a singular matrix at ff, 1.14 V; gmin stepping finds the point.
.options noopiter
.control
set num_threads=1
op
{echoes}
echo RUN DONE
.endc
.end
"""
    log = context.run("pump_currents", deck)
    # the source's current flows from its + node through it, so current into vctrl is the source's current
    up = [ngspice.echoed(log, f"Iup{code}")[0] for code in CODES]
    down = [-ngspice.echoed(log, f"Idn{code}")[0] for code in CODES]
    for code, (a, b) in enumerate(zip(up, down)):
        if not (10e-6 < a < 1e-3 and 10e-6 < b < 1e-3):
            raise BenchError(f"pump code {code} gives {a * 1e6:.1f} uA up and {b * 1e6:.1f} uA down")
    return up, down


def _edges_deck(context, vctrl, code, lags, stop, probes):
    """PFD and pump at each lag of the feedback edge behind the reference, vctrl held by sources."""
    vdd = context.vdd
    icp0, icp1 = bits(code)
    high = REFERENCE_PERIOD / 2 - 50e-12
    body = []
    for index, lag in enumerate(lags):
        ref_delay = 2e-9 + max(0.0, -lag)
        fb_delay = 2e-9 + max(0.0, lag)
        body.append(f"""Vref{index} ref_src{index} 0 pulse(0 {vdd:.6g} {ref_delay:.6e} 50p 50p {high:.6e} {REFERENCE_PERIOD:.6e})
Vfb{index} fb_src{index} 0 pulse(0 {vdd:.6g} {fb_delay:.6e} 50p 50p {high:.6e} {REFERENCE_PERIOD:.6e})
xref{index} ref{index} ref_src{index} vbench 0 sg13g2_buf_4
xfb{index} fb{index} fb_src{index} vbench 0 sg13g2_buf_4
xpfd{index} vdd 0 ref{index} fb{index} lo up{index} upb{index} dn{index} dnb{index} late{index} early{index} pfd
xlate{index} late_q{index} late_qn{index} ref{index} late{index} hi vbench 0 sg13g2_dfrbp_1
xearly{index} early_q{index} early_qn{index} fb{index} early{index} hi vbench 0 sg13g2_dfrbp_1
xbias{index} vdd 0 hi ib{index} ib_amp{index} ib_cml{index} ib_track{index} bias_cgm
xamp{index} ib_amp{index} ib_amp{index} 0 0 sg13_lv_nmos w=1u l=2u ng=1
xcml{index} ib_cml{index} ib_cml{index} 0 0 sg13_lv_nmos w=1u l=2u ng=1
xtrack{index} ib_track{index} ib_track{index} 0 0 sg13_lv_nmos w=1u l=2u ng=1
xcp{index} vdd 0 up{index} upb{index} dn{index} dnb{index} out{index} hi ib{index} {icp0} {icp1} cp
Vout{index} out{index} vctrl 0""")
    vectors = " ".join(probe.format(index=index) for index in range(len(lags)) for probe in probes)
    return f"""* PFD and pump, code {code}, vctrl {vctrl:.4f} V
{context.includes()}
{_sources(vdd)}
Vctrl vctrl 0 {vctrl:.6g}
{chr(10).join(body)}
.option method=trap
.options noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6e} 0 20p
wrdata {{data}} {vectors}
echo RUN DONE
.endc
.end
"""


def cycle_charges(wave, current, vdd, start):
    """Charge into vctrl in each reference cycle after start, from the reference's rising edges."""
    t = wave["time"]
    edges = crossings(t, wave["v(ref0)"], vdd / 2, "rise")
    edges = edges[edges > start]
    if len(edges) < 3:
        raise BenchError(f"{len(edges)} reference edges after {start * 1e9:.1f} ns")
    # cycles start half a period before the reference edge, so each holds one whole pulse
    bounds = edges - REFERENCE_PERIOD / 2
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (current[1:] + current[:-1]))))
    return np.diff(np.interp(bounds, t, charge))


def static_offset(context, vctrl, code):
    """Lag of the feedback edge behind the reference at which the net charge a cycle is zero, in s."""
    stop = (CYCLES + 0.5) * REFERENCE_PERIOD + 2e-9
    probes = ["v(ref{index})", "i(vout{index})"]
    deck = _edges_deck(context, vctrl, code, PHASES, stop, probes).replace("{data}", "pump_offset.dat")
    context.run("pump_offset", deck)
    names = [probe.format(index=index) for index in range(len(PHASES)) for probe in probes]
    wave = read_wrdata(context.folder / "pump_offset.dat", names)
    charges = []
    for index in range(len(PHASES)):
        per_cycle = cycle_charges({"time": wave["time"], "v(ref0)": wave[f"v(ref{index})"]},
                             wave[f"i(vout{index})"], context.vdd, SETTLE_CYCLES * REFERENCE_PERIOD)
        charges.append(float(np.mean(per_cycle)))
    slope, intercept = np.polyfit(PHASES, charges, 1)
    nominal = NOMINAL_UNIT * (3 + code)
    # a lag of the feedback lets the up source run longer, so the charge rises with the lag at about Icp
    if not 0.5 * nominal < slope < 1.5 * nominal:
        raise BenchError(f"charge slope {slope * 1e6:.1f} uA against {nominal * 1e6:.1f} uA nominal")
    return -intercept / slope


def on_time(context, vctrl=None):
    """Time both sources are on each cycle with the edges aligned, in s, from the switch gates."""
    vctrl = context.vdd / 2 if vctrl is None else vctrl
    stop = (CYCLES + 0.5) * REFERENCE_PERIOD + 2e-9
    probes = ["v(upb{index})", "v(dn{index})"]
    deck = _edges_deck(context, vctrl, 1, (0.0,), stop, probes).replace("{data}", "pump_on.dat")
    context.run("pump_on", deck)
    wave = read_wrdata(context.folder / "pump_on.dat", ["v(upb0)", "v(dn0)"])
    t = wave["time"]
    level = context.vdd / 2
    start = SETTLE_CYCLES * REFERENCE_PERIOD + 1e-9
    up_on = crossings(t, wave["v(upb0)"], level, "fall")
    up_off = crossings(t, wave["v(upb0)"], level, "rise")
    down_on = crossings(t, wave["v(dn0)"], level, "rise")
    down_off = crossings(t, wave["v(dn0)"], level, "fall")
    up_on, down_on = up_on[up_on > start], down_on[down_on > start]
    pulses = min(len(up_on), len(down_on))
    if pulses < CYCLES - SETTLE_CYCLES:
        raise BenchError(f"{len(up_on)} up and {len(down_on)} down pulses after {start * 1e9:.1f} ns")
    on = []
    for rise_up, rise_down in zip(up_on[:pulses], down_on[:pulses]):
        begin = max(rise_up, rise_down)
        later_up, later_down = up_off[up_off > rise_up], down_off[down_off > rise_down]
        if not len(later_up) or not len(later_down):
            raise BenchError(f"a pulse at {begin * 1e9:.2f} ns does not end")
        on.append(min(later_up[0], later_down[0]) - begin)
    on = float(np.mean(on))
    if not 20e-12 < on < 2e-9:
        raise BenchError(f"both sources on {on * 1e12:.1f} ps a cycle")
    return on


def noise(context, vctrl, code):
    """White current noise density at the output with both sources on, A^2/Hz, and its flicker corner in Hz."""
    deck = f"""* pump output current noise, code {code}, vctrl {vctrl:.4f} V
{context.includes()}
{_sources(context.vdd)}
Vctrl vctrl 0 dc {vctrl:.6g} ac 1
{_pump("n", "hi", "hi", code, "out")}
Vout out vctrl 0
* the current into vctrl as a voltage, one volt an ampere
Hsense sense 0 Vout 1
* KLU gives wrong noise
.option sparse
.options noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) Vctrl dec 10 100 1g
setplot noise1
let spectrum = onoise_spectrum
wrdata pump_noise.dat spectrum
echo RUN DONE
.endc
.end
"""
    context.run("pump_noise", deck)
    wave = read_wrdata(context.folder / "pump_noise.dat", ["spectrum"])
    frequency = wave["frequency"]
    density = wave["spectrum"] ** 2
    if len(frequency) < 20 or not np.all(np.isfinite(density)):
        raise BenchError("pump noise spectrum is short or not finite")
    # The floor is read around the loop's bandwidth, below a bump near 10 MHz from the pump's own bias loops.
    band = (frequency >= 0.5e6) & (frequency <= 5e6)
    white = float(np.median(density[band]))
    above = np.nonzero((density > 2 * white) & (frequency < 0.5e6))[0]
    if white <= 0 or len(above) == 0 or above[0] != 0:
        raise BenchError("no flicker noise above twice the floor at the low end of the sweep")
    last = above[-1]
    # corner where the density falls to twice the floor, on log scales
    f1, f2 = np.log10(frequency[last]), np.log10(frequency[last + 1])
    d1, d2 = np.log10(density[last]), np.log10(density[last + 1])
    corner = 10 ** (f1 + (np.log10(2 * white) - d1) * (f2 - f1) / (d2 - d1))
    return white, float(corner)


def filter_values(context):
    """R1, C1, C2, R3, C3 of lf at the corner, fitted to two AC runs of its port admittances."""
    from model.parameters import Filter
    vdd = context.vdd
    deck = f"""* lf port admittances
{context.includes()}
{_sources(vdd)}
* vctrl_cp driven with vctrl held, then vctrl driven with vctrl_cp held
Vcp_a cp_a 0 dc {vdd / 2:.6g} ac 1
Vv_a v_a 0 dc {vdd / 2:.6g} ac 0
xlf_a vdd 0 cp_a v_a lo lo vmid_a lf
Vcp_b cp_b 0 dc {vdd / 2:.6g} ac 0
Vv_b v_b 0 dc {vdd / 2:.6g} ac 1
xlf_b vdd 0 cp_b v_b lo lo vmid_b lf
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let y_in = -i(Vcp_a)
let y_r3 = i(Vv_a)
let y_out = -i(Vv_b)
wrdata lf_ac.dat real(y_in) imag(y_in) real(y_r3) imag(y_r3) real(y_out) imag(y_out)
echo RUN DONE
.endc
.end
"""
    context.run("lf_ac", deck)
    names = ["real(y_in)", "imag(y_in)", "real(y_r3)", "imag(y_r3)", "real(y_out)", "imag(y_out)"]
    wave = read_wrdata(context.folder / "lf_ac.dat", names)
    frequency = wave["frequency"]
    s = 2j * np.pi * frequency
    y_in = wave["real(y_in)"] + 1j * wave["imag(y_in)"]
    y_r3 = wave["real(y_r3)"] + 1j * wave["imag(y_r3)"]
    y_out = wave["real(y_out)"] + 1j * wave["imag(y_out)"]
    low = frequency < 1e6
    r3 = 1 / float(np.median(y_r3.real[low]))
    c3 = float(np.median(((y_out - 1 / r3) / s).real[low]))
    rest = y_in - 1 / r3

    def error(x):
        r1, c1, c2 = np.exp(x)
        model = s * c2 + s * c1 / (1 + s * r1 * c1)
        miss = (model - rest) / np.abs(rest)
        return np.concatenate((miss.real, miss.imag))

    start = np.log([7e3, 140e-12, 3e-12])
    fit = least_squares(error, start, x_scale=1.0)
    r1, c1, c2 = np.exp(fit.x)
    if np.max(np.abs(fit.fun)) > 0.02:
        raise BenchError(f"lf admittance differs from R1, C1, C2 by {np.max(np.abs(fit.fun)) * 100:.1f} %")
    return Filter(r1_ohm=float(r1), c1_f=float(c1), c2_f=float(c2), r3_ohm=float(r3), c3_f=float(c3))


def held_levels(context):
    """vctrl held with shift low and with shift high, in V, from one operating point of two filters."""
    deck = f"""* lf held levels
{context.includes()}
{_sources(context.vdd)}
xlf_mid vdd 0 cp_mid v_mid hi lo vmid_mid lf
xlf_shift vdd 0 cp_shift v_shift hi hi vmid_shift lf
.control
set num_threads=1
op
echo MIDDLE $&v(v_mid)
echo SHIFTED $&v(v_shift)
echo RUN DONE
.endc
.end
"""
    log = context.run("lf_held", deck)
    middle, shifted = ngspice.echoed(log, "MIDDLE")[0], ngspice.echoed(log, "SHIFTED")[0]
    if not (0.45 < middle / context.vdd < 0.55 and 0.65 < shifted / context.vdd < 0.75):
        raise BenchError(f"held levels {middle:.4f} and {shifted:.4f} V at vdd {context.vdd} V")
    return middle, shifted
