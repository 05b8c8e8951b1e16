"""Parameters of the loop at one corner, each from a simulation at that corner."""

import dataclasses
import json
from dataclasses import dataclass


@dataclass
class Oscillator:
    band_hz: list  # settled frequency of bands 0..15 at vctrl = vdd/2, None where a band was not run
    band: int  # band whose tuning curve is below
    tuning_v: list  # vctrl points, ascending
    tuning_hz: list  # settled frequency at those points
    shift_hz: float  # settled frequency of that band at vctrl = 0.7 * vdd
    gain_frozen_hz_v: float  # local gain at lock with vbias frozen
    amplitude_bandwidth_hz: float  # pole of the oscillator's transfer
    noise_offset_hz: list  # phase noise at the oscillator
    noise_dbc_hz: list
    vctrl_load_f: float  # varactor load, part of C3
    drift_hz: float = 14e6  # temperature drift after calibration


@dataclass
class Pump:
    up_a: list  # up current of codes 0..3 at lock
    down_a: list  # down current of codes 0..3 at lock
    on_time_s: float  # reset pulse, both sources on
    offset_s: float  # static offset, feedback minus reference
    noise_a2_hz: float  # white noise density while both sources conduct
    flicker_corner_hz: float


@dataclass
class Filter:
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float  # without the varactor load


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    oscillator: Oscillator
    pump: Pump
    filter: Filter
    reference_noise_dbc_hz: float  # reference buffer floor at 125 MHz
    divider_noise_dbc_hz: float  # divider output floor at 125 MHz
    f_ref: float = 125e6
    ratio: int = 24
    output_divide: int = 2


def to_dict(corner):
    return dataclasses.asdict(corner)


def from_dict(data):
    data = dict(data)
    parts = {"oscillator": Oscillator, "pump": Pump, "filter": Filter}
    for name, kind in parts.items():
        if name not in data:
            raise ValueError(f"corner has no {name}")
        data[name] = kind(**data[name])
    return Corner(**data)


def _plain(value):
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} is not a number or a list")


def save(corner, path):
    with open(path, "w") as file:
        json.dump(to_dict(corner), file, indent=1, default=_plain)


def load(path):
    with open(path) as file:
        return from_dict(json.load(file))
