"""Amplitude loop of the oscillator in bands 0, 8 and 15 at vctrl = vdd/2, broken at vbias, and the tuning gain.

Three runs a band at the corner. A closed-loop transient from a preset finds the settled vbias. A transient with
vbias frozen by a source gives the envelope gain at the detector's gates and its time constant. An .ac of vco_amp
with its detector's gates driven by the stimulus and its output loaded by the core at rest gives the detector and
amplifier's response. Together they give each band's crossover and broken-loop phase margin.

The .ac sees the detector and amplifier at rest, without a carrier. A second margin comes from the closed run
itself: the envelope's ringing after the preset, once it is small, gives the damping of the loop's pole pair, and
the standard second-order relation turns that into the margin of the equivalent two-pole loop. A band whose
envelope shows no ringing above the floor keeps its broken-loop margin alone. The bench prints the least crossover
over the three bands, the least over the bands of the lesser of the two margins under the rows' names, and each
band's figures under names that carry the band.

Band 0, with every bank switch off, gives the tank its highest impedance and the loop its highest gain, and band 15
the lowest. Band 8 alone also steps vctrl either side of the middle in both transients, for the settled and frozen
tuning gains, and gives the amplitude loop's closed-loop bandwidth. Each band runs in a folder of its own
(band0, band8, band15), the three side by side.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks.context import BenchError, Context  # noqa: E402
from benches.blocks.oscillator import divider_loads  # noqa: E402
from measure import edges, spice  # noqa: E402

BANDS = (0, 8, 15)
# the band of the tuning gains and the closed-loop bandwidth
TUNING_BAND = 8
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
# Peaks of the closed run's envelope below a tenth of its level are small-signal. In band 0 at ff the ratio of peaks
# a period apart is 0.821 to 0.826 below an eighth of the level and 0.71 to 0.77 above a quarter.
SMALL_SIGNAL = 0.1
# four times the largest wander of a settled envelope, 0.5 mV in band 0 at tt
RING_FLOOR = 2e-3
# two peaks a period apart and the one between, the least that give a decay a period
RING_PEAKS = 3
# the level is the mean of the run's last 50 ns, three periods of the loop's ringing at 57 to 66 MHz
RING_TAIL = 50e-9


BAND_PORTS = "band0 band1 band2 band3"


def band_sources(vdd, band):
    """Band bits through kit inverters, the sources carrying the inverse bits."""
    lines = []
    for bit in range(4):
        lines.append(f"Vbin{bit} bin{bit} 0 {vdd * (1 - (band >> bit & 1)):.4g}")
        lines.append(f"Xband{bit} band{bit} bin{bit} vdd 0 sg13g2_inv_1")
    return "\n".join(lines)


def loads():
    """Bias, and the charge that the MMD's first cell and div2 draw a cycle on ck and ckb."""
    return """Xbias vdd 0 en ib_cp ib ib_cml ib_track bias_cgm
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMtrack ib_track ib_track 0 0 sg13_lv_nmos w=2u l=1u ng=1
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


def closed_deck(context, middle, band, sides):
    """Closed loop from a preset, then with sides vctrl below and above the middle."""
    vdd = context.vdd
    low, high = middle - SPAN, middle + SPAN
    t1, t2 = T_SETTLE, T_SETTLE + T_SIDE
    if sides:
        vctrl, stop = pwl([(0, middle), (t1, middle), (t1 + 1, low), (t2, low), (t2 + 1, high)]), t2 + T_SIDE
    else:
        vctrl, stop = f"{middle:.6g}", t1
    guess = 0.5 * vdd
    return f"""* amplitude loop closed, band {band}
{context.includes("vco")}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {vctrl}
Vtrack vtrack 0 {0.5 * vdd:.6g}
{band_sources(vdd, band)}
{loads()}
Xvco vdd 0 en vctrl vtrack {BAND_PORTS} ib ck ckb vco
* The start-up floor is preset below the regulated range, and a kick starts the tank.
.ic v(xvco.vbias)={guess:.4g} v(xvco.xamp.ramp)=0 v(xvco.g_p)={guess + 0.05:.4g} v(xvco.g_n)={guess - 0.05:.4g}
.ic v(ck)=0 v(ckb)=0
{transient(stop, "v(xvco.g_p) v(xvco.g_n) v(xvco.vbias) v(xvco.xamp.vrep)", "closed")}"""


def leaves(vbias):
    """The oscillator wired from its leaves as in vco, with vbias a node of the bench."""
    return f"""Xcore vdd 0 g_p g_n s_p s_n vctrl vtrack {vbias} {BAND_PORTS} vco_core
XDWP xcore.x_p 0 ddnwpsub ab=640.8p pb=104.2u
XDWN xcore.x_n 0 ddnwpsub ab=640.8p pb=104.2u
Xlsp vdd s_p 0 coil_pi l=10n
Xlsn vdd s_n 0 coil_pi l=10n
Xltp g_p {vbias} 0 coil_pi l=2.5n
Xltn {vbias} g_n 0 coil_pi l=2.5n
Xbuf vdd 0 g_p g_n ck ckb vco_buf"""


def frozen_deck(context, middle, vbias, band, sides):
    """vbias frozen, then a step of vbias, then with sides vctrl below and above the middle."""
    vdd = context.vdd
    t1 = T_FROZEN
    t2 = t1 + T_ENVELOPE
    t3 = t2 + T_FROZEN_SIDE
    source = pwl([(0, vbias), (t1, vbias), (t1 + 0.01, vbias + STEP), (t2, vbias + STEP), (t2 + 0.01, vbias)])
    if sides:
        vctrl = pwl([(0, middle), (t2, middle), (t2 + 1, middle - SPAN), (t3, middle - SPAN), (t3 + 1, middle + SPAN)])
        stop = t3 + T_FROZEN_SIDE
    else:
        vctrl, stop = f"{middle:.6g}", t2
    return f"""* vbias frozen, band {band}
{context.includes()}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {vctrl}
Vtrack vtrack 0 {0.5 * vdd:.6g}
{band_sources(vdd, band)}
{loads()}
{leaves("vbias")}
* the amplitude loop's detector loads the tank, its output drives only its own node
Xamp vdd 0 en g_p g_n open ib vco_amp
Vfreeze freeze 0 {source}
Rfreeze freeze vbias {R_FREEZE}
.ic v(g_p)={vbias + 0.05:.4g} v(g_n)={vbias - 0.05:.4g} v(ck)=0 v(ckb)=0
{transient(stop, "v(g_p) v(g_n) v(vbias) v(xamp.detp)", "frozen")}"""


def ac_deck(context, middle, vbias, vrep, band):
    """vco_amp with the loop broken at vbias.

    The stimulus drives the detector's gates, as an envelope there would, and the tank inputs with them. The
    replica's tap is held at its settled level. With no carrier the detector's gates sit near the replica's.
    A servo through a large inductor moves them so that the output sits at the settled vbias at DC only, which
    puts the amplifier at its operating point while the .ac sees its open loop.
    """
    vdd = context.vdd
    return f"""* amplitude loop broken at vbias, band {band}
{context.includes()}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {middle:.6g}
Vtrack vtrack 0 {0.5 * vdd:.6g}
{band_sources(vdd, band)}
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


def vertex(time, wave, index):
    """Wave at the vertex of the parabola through a local extreme sample and its neighbours."""
    if not 0 < index < len(wave) - 1:
        return float(wave[index])
    before, after = time[index - 1] - time[index], time[index + 1] - time[index]
    rise, fall = wave[index - 1] - wave[index], wave[index + 1] - wave[index]
    if rise * fall <= 0:
        return float(wave[index])
    curvature = (rise / before - fall / after) / (before - after)
    slope = rise / before - curvature * before
    return float(wave[index] - slope ** 2 / (4 * curvature))


def envelope(time, wave, carrier, start, stop, refine=False):
    """Half the peak-to-peak of a wave over each carrier cycle between start and stop, at the cycle's centre.

    With refine, each cycle's highest and lowest samples are moved to the vertex of a parabola, which takes out the
    beat of the time step against the carrier, up to 3 mV on a 1.2 V swing at 46 points a cycle.
    """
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
    if not refine:
        return centres, np.array([0.5 * np.ptp(wave[a:b]) for a, b in zip(index[:-1], index[1:])])
    swing = []
    for a, b in zip(index[:-1], index[1:]):
        high, low = a + int(np.argmax(wave[a:b])), a + int(np.argmin(wave[a:b]))
        swing.append(0.5 * (vertex(time, wave, high) - vertex(time, wave, low)))
    return centres, np.array(swing)


class Ringing(NamedTuple):
    """The fit's start and peaks, and with RING_PEAKS or more the decay a period and the margin it gives."""
    start: float
    peaks: int
    ratio: float | None = None
    frequency: float | None = None
    damping: float | None = None
    margin: float | None = None


def lobes(times, excess):
    """(start, time of the peak, peak) of each stretch of one sign of the excess."""
    sign = np.where(excess < 0, -1, 1)
    cuts = np.flatnonzero(np.diff(sign)) + 1
    found = []
    for a, b in zip(np.concatenate(([0], cuts)), np.concatenate((cuts, [len(excess)]))):
        peak = a + int(np.argmax(np.abs(excess[a:b])))
        found.append((float(times[a]), float(times[peak]), float(excess[peak])))
    return found


def second_order_margin(damping):
    """Phase margin in degrees of the two-pole loop whose closed loop has this damping."""
    return math.degrees(math.atan2(2 * damping, math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def ringing(centres, swing):
    """Damping of the envelope's ringing after the preset, with no margin where too few peaks pass the floor.

    The level is the envelope's mean over the last RING_TAIL. The peaks are the extremes of the excess over it
    between its crossings of the level. The fit reads from the crossing after the last peak of a tenth of the level
    or more, so the preset's start is never in it, and takes the first unbroken row of peaks at or above the floor.
    The stretch that the run's end cuts is left out. A line through the logarithms of the peaks against time, with
    one offset for those above the level and one for those below, gives the decay. An envelope that still moves a
    tenth of its level in the last RING_TAIL and leaves too few small peaks means the run is too short.
    """
    if len(centres) != len(swing) or len(centres) < 2:
        raise BenchError(f"{len(swing)} envelope points for {len(centres)} times")
    if centres[-1] - centres[0] < 2 * RING_TAIL:
        raise BenchError(f"closed run's envelope spans {(centres[-1] - centres[0]) * 1e9:.1f} ns, "
                         f"{2 * RING_TAIL * 1e9:.0f} needed")
    tail = centres > centres[-1] - RING_TAIL
    level = float(np.mean(swing[tail]))
    bound = SMALL_SIGNAL * level
    excess = swing - level
    found = lobes(centres, excess)
    large = [k for k, (_, _, peak) in enumerate(found) if abs(peak) >= bound]
    if not large:
        raise BenchError("the closed run's envelope shows no large-signal start after its preset")
    after = found[large[-1] + 1:]
    start = after[0][0] if after else float(centres[-1])
    peaks = []
    for lobe in after[:-1]:
        if abs(lobe[2]) >= RING_FLOOR:
            peaks.append(lobe)
        elif peaks:
            break
    if len(peaks) < RING_PEAKS:
        moving = float(np.max(np.abs(excess[tail])))
        if moving >= bound:
            raise BenchError(f"the closed run is too short: its envelope still moves {moving * 1e3:.0f} mV from its "
                             f"level {level:.3f} V in the last {RING_TAIL * 1e9:.0f} ns, with {len(peaks)} "
                             f"small-signal peaks")
        return Ringing(start, len(peaks))
    times = np.array([time for _, time, _ in peaks])
    values = np.array([peak for _, _, peak in peaks])
    terms = np.column_stack((np.ones(len(times)), values < 0, times - times[0]))
    decay = -float(np.linalg.lstsq(terms, np.log(np.abs(values)), rcond=None)[0][2])
    radians = math.pi / float(np.mean(np.diff(times)))
    damping = decay / math.hypot(decay, radians)
    return Ringing(start, len(peaks), math.exp(-2 * math.pi * decay / radians), radians / (2 * math.pi), damping,
                   second_order_margin(damping))


def quiet(band, ring):
    """Words for a band whose closed run gives no margin."""
    floor = f"{RING_FLOOR * 1e3:.0f} mV"
    if ring.peaks == 0:
        shown = f"settles with no peak of {floor} or more about its level"
    else:
        shown = f"has {ring.peaks} peaks of {floor} or more about its level, fewer than the {RING_PEAKS} the fit needs"
    return f"band {band}: after its preset the closed run's envelope {shown}, so the broken-loop margin stands"


def closed_ringing(time, differential, stop):
    """Ringing of the closed run's envelope from the preset to stop."""
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"closed run ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.0f} ns")
    centres, swing = envelope(time, differential, differential, 0.0, stop, refine=True)
    return ringing(centres, swing)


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


def lesser_margin(broken, ring):
    """The broken loop's margin, or the ringing's where the closed run rings and reads less."""
    return broken if ring.margin is None else min(broken, ring.margin)


def worst(bands):
    """Least crossover and least margin of {band: (crossover, margin)}, each as (value, band)."""
    if not bands:
        raise BenchError("no band was measured")
    for band, (crossover, margin) in bands.items():
        if not (np.isfinite(crossover) and np.isfinite(margin)):
            raise BenchError(f"band {band} has crossover {crossover} and margin {margin}")
    crossover = min(bands, key=lambda band: bands[band][0])
    margin = min(bands, key=lambda band: bands[band][1])
    return (bands[crossover][0], crossover), (bands[margin][1], margin)


class InBand(Context):
    """The bench's corner in a folder of its own, one for each band."""

    def __init__(self, band):
        super().__init__()
        self.band = band
        self.folder = self.folder / f"band{band}"
        self.folder.mkdir(exist_ok=True)


def measure_band(context, sides):
    """Loop figures of the context's band, in SI units, and with sides the tuning gains."""
    band = context.band
    middle = 0.5 * context.vdd
    t1 = T_SETTLE * 1e-9
    t2 = t1 + T_SIDE * 1e-9
    t3 = t2 + T_SIDE * 1e-9
    figures = {}

    context.run("closed", closed_deck(context, middle, band, sides))
    data = spice.read_wrdata(context.folder / "closed.dat",
                             names=["v(xvco.g_p)", "v(xvco.g_n)", "v(xvco.vbias)", "v(xvco.xamp.vrep)"])
    time, differential = data["time"], data["v(xvco.g_p)"] - data["v(xvco.g_n)"]
    settled = (time > t1 - WINDOW) & (time <= t1)
    vbias = float(np.mean(data["v(xvco.vbias)"][settled]))
    vrep = float(np.mean(data["v(xvco.xamp.vrep)"][settled]))
    ring = closed_ringing(time, differential, t1)
    if sides:
        settled_low, settled_high = frequency(time, differential, t2), frequency(time, differential, t3)
        figures["gain_settled_hz_v"] = (settled_high - settled_low) / (2 * SPAN)

    f1 = T_FROZEN * 1e-9
    f2 = f1 + T_ENVELOPE * 1e-9
    f3 = f2 + T_FROZEN_SIDE * 1e-9
    f4 = f3 + T_FROZEN_SIDE * 1e-9
    context.run("frozen", frozen_deck(context, middle, vbias, band, sides))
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
    if sides:
        frozen_low, frozen_high = frequency(time, differential, f3), frequency(time, differential, f4)
        figures["gain_frozen_hz_v"] = (frozen_high - frozen_low) / (2 * SPAN)

    log = context.run("ac", ac_deck(context, middle, vbias, vrep, band))
    data = spice.read_wrdata(context.folder / "ac.dat", names=["gain_re", "gain_im"])
    response = data["gain_re"] + 1j * data["gain_im"]
    frequency_hz = data["frequency"]
    crossover, margin, bandwidth = loop_figures(gain, time_constant, frequency_hz, response)
    lines = [f"band {band}, settled vbias {vbias:.4f} V",
             f"envelope gain {gain:.3f} V/V at the detector's gates, time constant {time_constant * 1e9:.2f} ns",
             f"detector and amplifier {abs(response[0]):.1f} V/V at {frequency_hz[0] / 1e3:.0f} kHz",
             f"crossover {crossover / 1e6:.2f} MHz, margin {margin:.2f} degrees, "
             f"closed-loop bandwidth {bandwidth / 1e6:.2f} MHz"]
    if ring.margin is None:
        lines.append(f"closed run from {ring.start * 1e9:.1f} ns: {ring.peaks} peaks of {RING_FLOOR * 1e3:.0f} mV "
                     f"or more, no ringing margin")
    else:
        lines.append(f"closed run: ringing from {ring.start * 1e9:.1f} ns, {ring.peaks} peaks, {ring.ratio:.3f} of a "
                     f"peak kept a period at {ring.frequency / 1e6:.1f} MHz, damping {ring.damping:.3f}, "
                     f"margin {ring.margin:.2f} degrees")
    if sides:
        lines.append(f"frozen {frozen_low / 1e9:.5f} and {frozen_high / 1e9:.5f} GHz, settled {settled_low / 1e9:.5f} "
                     f"and {settled_high / 1e9:.5f} GHz at {middle - SPAN:.3f} and {middle + SPAN:.3f} V")
    lines += [line for line in log.splitlines() if line.startswith("v(")]
    (context.folder / "amploop.txt").write_text("\n".join(lines) + "\n")
    figures |= {"crossover_hz": crossover, "margin_deg": margin, "ringing": ring,
                "amplitude_bandwidth_hz": bandwidth, "minutes": context.minutes}
    return figures


def measure():
    """{band: its figures} at the signoff corner, the bands side by side, one folder and one worker each."""
    contexts = [InBand(band) for band in BANDS]
    with ThreadPoolExecutor(len(contexts)) as pool:
        running = [pool.submit(measure_band, context, context.band == TUNING_BAND) for context in contexts]
        return {context.band: job.result() for context, job in zip(contexts, running)}


def main():
    try:
        bands = measure()
        (crossover, crossover_band), (margin, margin_band) = worst(
            {band: (figures["crossover_hz"], lesser_margin(figures["margin_deg"], figures["ringing"]))
             for band, figures in bands.items()})
    except (BenchError, ValueError, OSError) as problem:
        print(f"amploop: {problem}", file=sys.stderr)
        return 1
    tuning = bands[TUNING_BAND]
    print(f"crossover_mhz = {crossover / 1e6:.2f}")
    print(f"margin_deg = {margin:.2f}")
    print(f"gain_frozen_mhz_v = {tuning['gain_frozen_hz_v'] / 1e6:.1f}")
    print(f"gain_settled_mhz_v = {tuning['gain_settled_hz_v'] / 1e6:.1f}")
    print(f"amplitude_bandwidth_mhz = {tuning['amplitude_bandwidth_hz'] / 1e6:.2f}")
    # Each band's figures carry names that no row judges. signoff would read band0.crossover_mhz as crossover_mhz.
    for band, figures in bands.items():
        print(f"crossover_band{band}_mhz = {figures['crossover_hz'] / 1e6:.2f}")
        print(f"margin_band{band}_deg = {figures['margin_deg']:.2f}")
        ring = figures["ringing"]
        if ring.margin is None:
            print(quiet(band, ring))
        else:
            print(f"margin_ring_band{band}_deg = {ring.margin:.2f}")
        print(f"sim_minutes_band{band} = {figures['minutes']:.2f}")
    print(f"worst_crossover_band = {crossover_band}")
    print(f"worst_margin_band = {margin_band}")
    print(f"sim_minutes = {sum(figures['minutes'] for figures in bands.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
