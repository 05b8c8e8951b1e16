"""Waveform measurements on ngspice results."""

from . import edges, isf, jitter, ngspice, power, spice, spread, spur

__all__ = ["edges", "isf", "jitter", "ngspice", "power", "spice", "spread", "spur"]
