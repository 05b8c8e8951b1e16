"""Waveform measurements on ngspice results."""

from . import edges, power, spice

__all__ = ["edges", "power", "spice"]
