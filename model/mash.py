"""Bit-exact model of the mash111 modulator, one step per clk_div edge."""

WIDTH = 24
MODULUS = 1 << WIDTH
IDLE_P = 8


class Mash111:
    """Registers of mash111 after each clk_div edge, from reset."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.acc = [0, 0, 0]
        self.carry = [[0, 0, 0], [0, 0, 0], [0, 0, 0]]  # per stage, newest first
        self.filled = [0, 0, 0]
        self.p = IDLE_P

    def step(self, spread_en, frac):
        if not 0 <= frac < MODULUS:
            raise ValueError(f"frac {frac} is not a {WIDTH}-bit code")
        if not spread_en:
            self.reset()
            return self.p

        c1, c2, c3 = self.carry
        y = c1[2] + (c2[1] - c2[2]) + (c3[0] - 2 * c3[1] + c3[2])
        self.p = 7 + y if self.filled[2] else IDLE_P

        sums = [self.acc[0] + frac, self.acc[1] + self.acc[0], self.acc[2] + self.acc[1]]
        self.acc = [total % MODULUS for total in sums]
        self.carry = [[total // MODULUS] + history[:2] for total, history in zip(sums, self.carry)]
        self.filled = [1] + self.filled[:2]
        return self.p


def p_sequence(cycles):
    """p after each clk_div edge for a sequence of (spread_en, frac), starting from reset."""
    mash = Mash111()
    return [mash.step(spread_en, frac) for spread_en, frac in cycles]
