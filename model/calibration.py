"""Band search and pump code from the counts the logic makes."""

import math
from dataclasses import dataclass, field

import numpy as np

from model import oscillator

COUNT_CYCLES = 1024  # reference cycles of one count
HALF_STEP_COUNTS = 5  # half a nominal band step
SPREAD_FRACTION = 0.005  # down-spread depth
# The search aims at the ratio of 24 with spread off, and down-spread then runs the lock point the whole spread below.
# A target at the spread's centre picks a slower band, which leaves too little of the window for the drift from
# -40 to 125 C after calibration (drift bench).
TARGET_COUNTS = COUNT_CYCLES
THRESHOLD = math.ceil(TARGET_COUNTS - HALF_STEP_COUNTS)
# The envelope settles up to 96 ns after a band change, about 50 ns of it the bank's switch gates turning over, and the
# frequency follows the amplitude, so a count after a band change waits more than twice that.
BAND_SETTLE_CYCLES = 32
GAIN_TARGET = 4 * 14  # (3 + code) * delta aimed at, 14 counts over 0.2 vdd at code 1
SHIFT_LEVEL = 0.7  # second held level, fraction of vdd
# The held level reaches 0.7 vdd through C1 with a time constant near 0.5 us, so the gain count waits. The wait also
# covers the band's return to the last kept trial.
SHIFT_SETTLE_CYCLES = 256
# The logic reads each count three reference edges after the clk_div count is sampled, through the Gray
# synchroniser and its decoder, so every count ends three cycles before its decision.
SYNC_CYCLES = 3
CODE_CYCLES = 1  # the pump code is set an edge after the gain count's decision


def count(frequency_hz, ratio, f_ref):
    """Divider edges in one count window."""
    if frequency_hz is None or not np.isfinite(frequency_hz):
        raise ValueError("a band that the search counts was not run")
    return int(np.floor(frequency_hz * COUNT_CYCLES / (ratio * f_ref)))


@dataclass
class Calibration:
    band: int
    code: int
    count_mid: int  # counts of the gain band at vdd/2 and at 0.7 vdd
    count_shift: int
    trials: list = field(default_factory=list)  # (band, count, kept) of each decision
    cycles: int = 0  # reference cycles from the first band change to hold falling, or to the failure
    failed: bool = False  # the slowest band is still above the target
    gain_band: int = None  # the band, or band 1 when no trial was kept


def band_search(band_hz, ratio, f_ref):
    """Four decisions MSB first, each keeping a bit while the count stays at or above the threshold.

    Band bit 1 lowers the frequency, so the search ends on the highest band that still reaches the
    target less half a step, which is the band nearest the target.
    """
    if len(band_hz) != 16:
        raise ValueError(f"{len(band_hz)} band frequencies, need 16")
    band, kept_count, trials = 0, None, []
    for bit in (8, 4, 2, 1):
        trial = band | bit
        trial_count = count(band_hz[trial], ratio, f_ref)
        kept = trial_count >= THRESHOLD
        trials.append((trial, trial_count, kept))
        if kept:
            band, kept_count = trial, trial_count
    return band, kept_count, trials


def pump_code(delta):
    """Code 0..3 whose (3 + code) * delta is closest to the target, the lower code on a tie."""
    errors = [abs((3 + code) * delta - GAIN_TARGET) for code in range(4)]
    return errors.index(min(errors))


def calibrate(corner, override=None):
    """The logic's calibration: the search, or the override band alone, then the gain count.

    When no trial is kept, band 0 is taken without a count of its own. The gain is counted in band 1, the
    last trial, whose count at vdd/2 is known, and band 0 is set as hold falls. The bands share one slope,
    so band 1's gain is band 0's. Whether band 0 reaches the target shows only in the lock wait.

    A failed calibration stops at the count that shows it, with the pump code left at 1.
    """
    band_cycles = BAND_SETTLE_CYCLES + COUNT_CYCLES + SYNC_CYCLES
    bands = corner.oscillator.band_hz
    if override is None:
        band, count_mid, trials = band_search(bands, corner.ratio, corner.f_ref)
        cycles = len(trials) * band_cycles
        gain_band = band
        if count_mid is None:
            gain_band, count_mid, _ = trials[-1]
        elif band == 15 and count_mid > TARGET_COUNTS + HALF_STEP_COUNTS:
            return Calibration(band, 1, count_mid, None, trials, cycles, failed=True, gain_band=band)
    else:
        if not 0 <= override < 16:
            raise ValueError(f"override band {override} is not 0..15")
        band, gain_band, trials = override, override, []
        count_mid = count(bands[band], corner.ratio, corner.f_ref)
        cycles = band_cycles

    tuning = oscillator.Tuning(corner.oscillator, gain_band)
    count_shift = count(tuning.shift_hz, corner.ratio, corner.f_ref)
    cycles += SHIFT_SETTLE_CYCLES + COUNT_CYCLES + SYNC_CYCLES + CODE_CYCLES
    code = pump_code(count_shift - count_mid)
    return Calibration(band, code, count_mid, count_shift, trials, cycles, gain_band=gain_band)
