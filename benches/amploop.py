"""Amplitude loop of the oscillator at band 8 and vctrl = vdd/2, broken at vbias, and the oscillator's gain.

Three runs at the corner. A closed-loop transient from a preset finds the settled vbias and the settled tuning
gain. A transient with vbias frozen by a source gives the envelope gain at the detector's gates, its time
constant and the frozen tuning gain. An .ac of vco_amp with its detector's gates driven by the stimulus and
its output loaded by the core at rest gives the detector and amplifier's response.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks.context import BenchError, Context  # noqa: E402
from benches.blocks.oscillator import divider_loads  # noqa: E402
from measure import edges, spice  # noqa: E402

BAND = 8
SPAN = 0.05
STEP = 0.01
MAX_STEP = "6.7p"
# closed loop from a preset, then vctrl below and above the middle, in ns
T_SETTLE = 150.0
T_SIDE = 120.0
# vbias frozen, then a step of vbias, then vctrl below and above the middle, in ns
T_FROZEN = 70.0
T_ENVELOPE = 40.0
T_FROZEN_SIDE = 40.0
WINDOW = 10e-9
# source resistance that freezes vbias, low beside the centre tap's 400 ohm
R_FREEZE = 50


BAND_PORTS = "band0 band1 band2 band3"


def band_sources(vdd):
    """Band bits through kit inverters, the sources carrying the inverse bits."""
    lines = []
    for bit in range(4):
        lines.append(f"Vbin{bit} bin{bit} 0 {vdd * (1 - (BAND >> bit & 1)):.4g}")
        lines.append(f"Xband{bit} band{bit} bin{bit} vdd 0 sg13g2_inv_1")
    return "\n".join(lines)


def loads():
    """Bias, and the charge that the MMD's first cell and div2 draw a cycle on ck and ckb."""
    return """Xbias vdd 0 en ib_cp ib ib_cml bias_cgm
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=1u ng=1
""" + divider_loads()


def transient(stop, outputs, name):
    return f""".options method=trap
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
tran {MAX_STEP} {stop:.6g}n 0 {MAX_STEP}
wrdata {name}.dat {outputs}
echo RUN DONE
.endc
.end
"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4g}n {value:.6g}" for time, value in points) + ")"


def closed_deck(context, middle):
    vdd = context.vdd
    low, high = middle - SPAN, middle + SPAN
    t1, t2 = T_SETTLE, T_SETTLE + T_SIDE
    vctrl = pwl([(0, middle), (t1, middle), (t1 + 1, low), (t2, low), (t2 + 1, high)])
    guess = 0.5 * vdd
    return f"""* amplitude loop closed, band {BAND}
{context.includes("vco")}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {vctrl}
{band_sources(vdd)}
{loads()}
Xvco vdd 0 en vctrl {BAND_PORTS} ib ck ckb vco
* The start-up floor is preset below the regulated range, and a kick starts the tank.
.ic v(xvco.vbias)={guess:.4g} v(xvco.xamp.ramp)=0 v(xvco.g_p)={guess + 0.05:.4g} v(xvco.g_n)={guess - 0.05:.4g}
.ic v(ck)=0 v(ckb)=0
{transient(t2 + T_SIDE, "v(xvco.g_p) v(xvco.g_n) v(xvco.vbias) v(xvco.xamp.vrep)", "closed")}"""


def leaves(vbias):
    """The oscillator wired from its leaves as in vco, with vbias a node of the bench."""
    return f"""Xcore vdd 0 g_p g_n s_p s_n vctrl {vbias} {BAND_PORTS} vco_core
Xlsp vdd s_p 0 coil_pi l=10n
Xlsn vdd s_n 0 coil_pi l=10n
Xltp g_p {vbias} 0 coil_pi l=2.5n
Xltn {vbias} g_n 0 coil_pi l=2.5n
Xbuf vdd 0 g_p g_n ck ckb vco_buf"""


def frozen_deck(context, middle, vbias):
    vdd = context.vdd
    t1 = T_FROZEN
    t2 = t1 + T_ENVELOPE
    t3 = t2 + T_FROZEN_SIDE
    source = pwl([(0, vbias), (t1, vbias), (t1 + 0.01, vbias + STEP), (t2, vbias + STEP), (t2 + 0.01, vbias)])
    vctrl = pwl([(0, middle), (t2, middle), (t2 + 1, middle - SPAN), (t3, middle - SPAN), (t3 + 1, middle + SPAN)])
    return f"""* vbias frozen, band {BAND}
{context.includes()}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {vctrl}
{band_sources(vdd)}
{loads()}
{leaves("vbias")}
* the amplitude loop's detector loads the tank, its output drives only its own node
Xamp vdd 0 en g_p g_n open ib vco_amp
Vfreeze freeze 0 {source}
Rfreeze freeze vbias {R_FREEZE}
.ic v(g_p)={vbias + 0.05:.4g} v(g_n)={vbias - 0.05:.4g} v(ck)=0 v(ckb)=0
{transient(t3 + T_FROZEN_SIDE, "v(g_p) v(g_n) v(vbias) v(xamp.detp)", "frozen")}"""


def ac_deck(context, middle, vbias, vrep):
    """vco_amp with the loop broken at vbias.

    The stimulus drives the detector's gates, as an envelope there would, and the tank inputs with them. The
    replica's tap is held at its settled level. With no carrier the detector's gates sit near the replica's.
    A servo through a large inductor moves them so that the output sits at the settled vbias at DC only, which
    puts the amplifier at its operating point while the .ac sees its open loop.
    """
    vdd = context.vdd
    return f"""* amplitude loop broken at vbias, band {BAND}
{context.includes()}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {middle:.6g}
{band_sources(vdd)}
{loads()}
Xamp vdd 0 en g_p g_n vbias ib vco_amp
* the core on the output, at rest
{leaves("vbias").replace(" g_p", " t_p").replace(" g_n", " t_n")}
Vtank tank 0 {vbias:.6g}
Vsp g_p tank dc 0 ac 1
Vsn g_n tank dc 0 ac 1
Vdp xamp.detp servo dc 0 ac 1
Vdn xamp.detn servo dc 0 ac 1
Vrep xamp.vrep 0 {vrep:.6g}
Lservo vbias sensed 1e9
Rservo sensed 0 1e6
Bservo servo 0 v = {vrep:.6g} - 100 * (v(sensed) - {vbias:.6g})
.nodeset v(vbias)={vbias:.6g}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
op
print v(vbias) v(xamp.detp) v(xamp.peak) v(xamp.ref)
ac dec 40 100k 3g
let gain_re = real(v(vbias))
let gain_im = imag(v(vbias))
wrdata ac.dat gain_re gain_im
echo RUN DONE
.endc
.end
"""


def envelope(time, wave, carrier, start, stop):
    """Half the peak-to-peak of a wave over each carrier cycle between start and stop, at the cycle's centre."""
    if len(wave) != len(time):
        raise BenchError(f"{len(wave)} wave points for {len(time)} times")
    cycles = edges.crossings(time, carrier, 0.0)
    cycles = cycles[(cycles >= start) & (cycles <= stop)]
    if len(cycles) < 10:
        raise BenchError(f"{len(cycles)} carrier cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    index = np.searchsorted(time, cycles)
    if np.any(np.diff(index) < 10):
        raise BenchError("too few time points a carrier cycle for an envelope")
    centres = 0.5 * (cycles[:-1] + cycles[1:])
    return centres, np.array([0.5 * np.ptp(wave[a:b]) for a, b in zip(index[:-1], index[1:])])


def frequency(time, wave, stop):
    inside = (time > stop - WINDOW) & (time <= stop)
    return edges.frequency(time[inside], wave[inside], 0.0)


def settle_time(time, wave, start, final_start, final_stop, fraction=0.632):
    """Time after start at which wave first covers the fraction of its step to the mean over the final window."""
    before = wave[(time > start - 5e-9) & (time < start)]
    after = wave[(time > final_start) & (time < final_stop)]
    if len(before) == 0 or len(after) == 0:
        raise BenchError("empty window around a step")
    first, last = float(np.mean(before)), float(np.mean(after))
    if abs(last - first) < 1e-4:
        raise BenchError(f"step of {abs(last - first) * 1e3:.3f} mV is too small to time")
    progress = (wave - first) / (last - first)
    reached = np.nonzero((time > start) & (progress >= fraction))[0]
    if len(reached) == 0:
        raise BenchError("a step never reached its final value")
    return float(time[reached[0]] - start)


def loop_figures(gain, time_constant, frequency_hz, response):
    """Crossover, phase margin and closed-loop bandwidth of the loop gain.

    gain is the envelope gain at the detector's gates (negative: vbias up lowers the swing), response the
    detector and amplifier's transfer from the gates to vbias.
    """
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(frequency_hz))):
        raise BenchError("NaN or infinite point in the amplifier's response")
    loop = -gain * response / (1 + 2j * np.pi * frequency_hz * time_constant)
    # Negative feedback starts between a plain gain (0 degrees) and an integrator (-90 degrees).
    start = np.degrees(np.angle(loop[0]))
    if gain >= 0 or not -120 < start < 30:
        raise BenchError(f"the loop is not negative feedback: envelope gain {gain:.3g}, loop phase {start:.0f} degrees "
                         f"at {frequency_hz[0] / 1e3:.0f} kHz")
    below = np.nonzero(np.abs(loop) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("loop gain does not cross unity inside the sweep")
    k = below[0]
    # interpolate on log frequency between the points either side of unity
    a, b = np.log(np.abs(loop[k - 1])), np.log(np.abs(loop[k]))
    share = a / (a - b)
    crossover = float(np.exp(np.log(frequency_hz[k - 1]) + share * np.log(frequency_hz[k] / frequency_hz[k - 1])))
    phase = np.unwrap(np.angle(loop))
    margin = float(180 + np.degrees(phase[k - 1] + share * (phase[k] - phase[k - 1])))
    closed = np.abs(loop / (1 + loop))
    edge = np.nonzero(closed < closed[0] / np.sqrt(2))[0]
    if len(edge) == 0:
        raise BenchError("closed amplitude loop does not fall by 3 dB inside the sweep")
    bandwidth = float(frequency_hz[edge[0]])
    return crossover, margin, bandwidth


def measure(context):
    """Figures of the amplitude loop at the context's corner, in SI units."""
    vdd = context.vdd
    middle = 0.5 * vdd
    t1 = T_SETTLE * 1e-9
    t2 = t1 + T_SIDE * 1e-9
    t3 = t2 + T_SIDE * 1e-9

    context.run("closed", closed_deck(context, middle))
    data = spice.read_wrdata(context.folder / "closed.dat",
                             names=["v(xvco.g_p)", "v(xvco.g_n)", "v(xvco.vbias)", "v(xvco.xamp.vrep)"])
    time, differential = data["time"], data["v(xvco.g_p)"] - data["v(xvco.g_n)"]
    settled = (time > t1 - WINDOW) & (time <= t1)
    vbias = float(np.mean(data["v(xvco.vbias)"][settled]))
    vrep = float(np.mean(data["v(xvco.xamp.vrep)"][settled]))
    settled_low, settled_high = frequency(time, differential, t2), frequency(time, differential, t3)

    f1 = T_FROZEN * 1e-9
    f2 = f1 + T_ENVELOPE * 1e-9
    f3 = f2 + T_FROZEN_SIDE * 1e-9
    f4 = f3 + T_FROZEN_SIDE * 1e-9
    context.run("frozen", frozen_deck(context, middle, vbias))
    data = spice.read_wrdata(context.folder / "frozen.dat", names=["v(g_p)", "v(g_n)", "v(vbias)", "v(xamp.detp)"])
    time, differential = data["time"], data["v(g_p)"] - data["v(g_n)"]
    centres, swing = envelope(time, data["v(xamp.detp)"], differential, f1 - WINDOW, f2)
    before = (centres > f1 - WINDOW) & (centres < f1)
    after = (centres > f2 - WINDOW) & (centres < f2)
    node = data["v(vbias)"]
    step = float(np.mean(node[(time > f2 - WINDOW) & (time < f2)]) - np.mean(node[(time > f1 - WINDOW) & (time < f1)]))
    gain = float(np.mean(swing[after]) - np.mean(swing[before])) / step
    time_constant = (settle_time(centres, swing, f1, f2 - WINDOW, f2)
                     - settle_time(time, node, f1, f2 - WINDOW, f2))
    time_constant = max(time_constant, 0.0)
    frozen_low, frozen_high = frequency(time, differential, f3), frequency(time, differential, f4)

    log = context.run("ac", ac_deck(context, middle, vbias, vrep))
    data = spice.read_wrdata(context.folder / "ac.dat", names=["gain_re", "gain_im"])
    response = data["gain_re"] + 1j * data["gain_im"]
    frequency_hz = data["frequency"]
    crossover, margin, bandwidth = loop_figures(gain, time_constant, frequency_hz, response)
    (context.folder / "amploop.txt").write_text(
        f"settled vbias {vbias:.4f} V\n"
        f"envelope gain {gain:.3f} V/V at the detector's gates, time constant {time_constant * 1e9:.2f} ns\n"
        f"detector and amplifier {abs(response[0]):.1f} V/V at {frequency_hz[0] / 1e3:.0f} kHz\n"
        f"frozen {frozen_low / 1e9:.5f} and {frozen_high / 1e9:.5f} GHz, "
        f"settled {settled_low / 1e9:.5f} and {settled_high / 1e9:.5f} GHz at {middle - SPAN:.3f} and {middle + SPAN:.3f} V\n"
        + "".join(line + "\n" for line in log.splitlines() if line.startswith("v(")))
    return {"crossover_hz": crossover, "margin_deg": margin,
            "gain_frozen_hz_v": (frozen_high - frozen_low) / (2 * SPAN),
            "gain_settled_hz_v": (settled_high - settled_low) / (2 * SPAN),
            "amplitude_bandwidth_hz": bandwidth}


def main():
    try:
        context = Context()
        figures = measure(context)
    except (BenchError, ValueError, OSError) as problem:
        print(f"amploop: {problem}", file=sys.stderr)
        return 1
    print(f"crossover_mhz = {figures['crossover_hz'] / 1e6:.2f}")
    print(f"margin_deg = {figures['margin_deg']:.1f}")
    print(f"gain_frozen_mhz_v = {figures['gain_frozen_hz_v'] / 1e6:.1f}")
    print(f"gain_settled_mhz_v = {figures['gain_settled_hz_v'] / 1e6:.1f}")
    print(f"amplitude_bandwidth_mhz = {figures['amplitude_bandwidth_hz'] / 1e6:.2f}")
    print(f"sim_minutes = {context.minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
