"""Feedback divider ratio each reference cycle, with the modulator as the logic drives it."""

from model.mash import MODULUS, Mash111

SPREAD_CYCLES = 4000  # divider cycles of one triangle
DEPTH = 7864  # down-spread depth, 2^-16 of the ratio


def triangle_frac(cycle, depth=DEPTH):
    """Modulator input on a divider cycle: the mean ratio is 23 + frac / 2^24, 24 at the top."""
    half = SPREAD_CYCLES // 2
    position = cycle % SPREAD_CYCLES
    distance = min(position, SPREAD_CYCLES - position)
    return MODULUS - 1 - (depth << 8) * distance // half


class Divider:
    """Ratio 16 + p of each divider cycle, p from the modulator."""

    def __init__(self, spread):
        self.spread = spread
        self.mash = Mash111()
        self.cycle = 0

    def next_ratio(self):
        p = self.mash.step(self.spread, triangle_frac(self.cycle) if self.spread else 0)
        self.cycle += 1
        return 16 + p
