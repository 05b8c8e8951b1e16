"""Calibration at one end of the temperature range, lock at the other with the same band and pump code."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop as loop_bench  # noqa: E402
from benches.blocks import oscillator, pump  # noqa: E402
from benches.blocks.context import BenchError, Context  # noqa: E402
from measure import ngspice  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.parameters import Corner, Oscillator, Pump  # noqa: E402

ENDS = (-40.0, 125.0)
# the pump's window, where its up and down currents match at 1.14 V
WINDOW = (0.3, 0.9)
TARGET = 3.0e9


class AtTemperature(Context):
    """The corner's process and supply at another temperature, in a folder of its own."""

    def __init__(self, temp):
        super().__init__()
        self.temp = temp
        self.folder = self.folder / f"temp{temp:+.0f}"
        self.folder.mkdir(exist_ok=True)

    def includes(self, *parents):
        # ngspice takes the last .temp line, so this one overrides the header's
        return super().includes(*parents) + f"\n.temp {self.temp:g}"


class End:
    """Band search, gain calibration and the curves of the bands that either end picks, at one temperature."""

    def __init__(self, temp):
        self.context = AtTemperature(temp)
        self.runs = oscillator.Oscillator(self.context)
        self.band_hz, self.readings, self.band = self.runs.search_bands(neighbours=False)
        self.curves = {}
        self.calibration = None

    def calibrate(self):
        counts = {number: oscillator.count(f) for number, f in enumerate(self.band_hz) if f is not None}
        self.calibration = oscillator.calibration(counts, self.curve(self.band).at(oscillator.SHIFT))

    def curve(self, band):
        if band not in self.curves:
            # an instance of its own, since a run leaves its edges on the instance and curves run side by side
            runs = oscillator.Oscillator(self.context)
            if band not in self.readings:
                name = f"oscillator_band{band}"
                middle = oscillator.MIDDLE * self.context.vdd
                _, reading = runs.run_settled(
                    name, lambda scale: [oscillator.Segment(band, middle, 0.0, oscillator.START_HOLD * scale)],
                    states=[0])
                self.readings[band] = reading[0]
            self.curves[band] = runs.tuning(band, self.readings[band].state, f"oscillator_tuning_band{band}")
        return self.curves[band]


def window_margin(curve):
    """Distance of the 3.0 GHz lock point inside the pump's window, negative outside it, in volts."""
    volts, hz = curve.volts, curve.hz
    if hz[0] <= TARGET <= hz[-1]:
        lock = oscillator.crossing_point(volts, hz, TARGET)
    elif TARGET < hz[0]:
        lock = volts[0] - (hz[0] - TARGET) / oscillator.local_slope(volts, hz, volts[0])
    else:
        lock = volts[-1] + (TARGET - hz[-1]) / oscillator.local_slope(volts, hz, volts[-1])
    return min(lock - WINDOW[0], WINDOW[1] - lock), lock


def bandwidth(end, band, code, lock):
    """Closed-loop bandwidth and peaking of the model at the other end's curve, pump and filter."""
    curve = end.curve(band)
    state = curve.state(lock)
    frozen = end.runs.frozen_gain(band, lock, state)
    up, down = pump.currents(end.context, lock)
    band_hz = [None] * oscillator.BANDS
    band_hz[band] = curve.at(oscillator.MIDDLE)
    corner = Corner(
        name=end.context.corner, vdd=end.context.vdd, temp=end.context.temp,
        oscillator=Oscillator(
            band_hz=band_hz, band=band, tuning_v=list(curve.volts), tuning_hz=list(curve.hz),
            shift_hz=curve.at(oscillator.SHIFT), gain_frozen_hz_v=frozen,
            amplitude_bandwidth_hz=curve.amplitude_bandwidth(lock, frozen), noise_offset_hz=[], noise_dbc_hz=[],
            vctrl_load_f=curve.load(lock)),
        pump=Pump(up_a=list(up), down_a=list(down), on_time_s=pump.on_time(end.context),
                  # the static offset and the noise do not enter the small-signal transfer, so they are not run here
                  offset_s=0.0, noise_a2_hz=None, flicker_corner_hz=None),
        filter=pump.filter_values(end.context), reference_noise_dbc_hz=None, divider_noise_dbc_hz=None)
    closed = model_loop.closed_loop(model_loop.open_loop(corner, band, code, lock), corner.ratio)
    return model_loop.bandwidth_hz(closed), model_loop.peaking_db(closed)


def main():
    # a chain of runs at each end, which starts late in a whole run
    ngspice.QUEUE_CLASS = 0
    # both ends' searches at once, one ngspice run each
    with ThreadPoolExecutor(len(ENDS)) as pool:
        ends = dict(zip(ENDS, pool.map(End, ENDS)))
    # then the curves of both kept bands at both ends, all at once
    curves = sorted({(temp, end.band) for temp in ENDS for end in ends.values()})
    with ThreadPoolExecutor(len(curves)) as pool:
        list(pool.map(lambda curve: ends[curve[0]].curve(curve[1]), curves))
    for end in ends.values():
        end.calibrate()
    lines, figures = [], []
    for calibrated, running in (ENDS, ENDS[::-1]):
        chosen = ends[calibrated].calibration
        other = ends[running]
        margin, lock = window_margin(other.curve(chosen.band))
        lines.append(f"calibrated at {calibrated:+.0f} C: band {chosen.band}, pump code {chosen.code}; "
                     f"at {running:+.0f} C the band locks at {lock:.3f} V, {margin * 1e3:.0f} mV inside the window")
        figures.append(("drift_margin_v", f"{margin:.3f}"))
        if margin >= 0:
            bandwidth_hz, peaking = bandwidth(other, chosen.band, chosen.code, lock)
            lines.append(f"  bandwidth {bandwidth_hz / 1e6:.2f} MHz, peaking {peaking:.2f} dB")
            figures += [("drift_bandwidth_mhz", f"{bandwidth_hz / 1e6:.3f}"), ("drift_peaking_db", f"{peaking:.2f}")]
        else:
            lines.append("  no lock inside the window, so no bandwidth")
    (ends[ENDS[0]].context.folder.parent / "drift.txt").write_text("\n".join(lines) + "\n")
    minutes = sum(end.context.minutes for end in ends.values())
    for name, value in figures + [("sim_minutes", f"{minutes:.1f}")]:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as problem:
        print(f"drift bench: {problem}", file=sys.stderr)
        sys.exit(1)
