"""Cold start from enable to the lock detector's verdict, or to cal_fail."""

from model import calibration, loop, oscillator

AMPLITUDE_SETTLE_S = 1e-6
FLAG_S = 1.4e-9  # phase error that trips a PFD flag
CLEAN_CYCLES = 256
# A reference edge's flag reaches the lock detector three edges later, through the PFD's own flip-flop and two
# synchroniser stages, and locked is registered on that edge.
FLAG_CYCLES = 3
# The sequencer sees the end of calibration an edge after hold falls, then waits 2,048 cycles for lock, and sets
# cal_fail an edge after the decision that ends a search or the wait.
LOCK_WAIT_CYCLES = 2048
FAIL_CYCLES = 1


def lock_cycles(simulated, cycles_limit=20000):
    """Reference cycles from closing the loop until 256 cycles in a row pass with no flag."""
    clean = 0
    for cycle in range(cycles_limit):
        error = simulated.step(simulated.corner.ratio)
        clean = clean + 1 if abs(error) < FLAG_S else 0
        if clean == CLEAN_CYCLES:
            return cycle + 1
    raise RuntimeError(f"no lock within {cycles_limit} reference cycles after the loop closes")


def reaches(corner, band):
    """Whether a vctrl on the band's measured curve gives the ratio of 24."""
    tuning = oscillator.Tuning(corner.oscillator, band)
    return tuning.frequency(tuning.low) < corner.ratio * corner.f_ref < tuning.frequency(tuning.high)


def closed_cycles(corner, calibrated):
    """Reference cycles from hold falling to locked, or None when lock does not come within the lock wait.

    The loop closes from the second held level, where the gain count left vctrl. The divider restarts
    with the reference when hold falls, so the first edges arrive together.
    """
    if not reaches(corner, calibrated.band):
        return None
    simulated = loop.Loop(corner, calibrated.band, calibrated.code)
    simulated.start(calibration.SHIFT_LEVEL * corner.vdd, 0.0)
    try:
        # locked must be seen before the last cycle of the wait
        closed = lock_cycles(simulated, LOCK_WAIT_CYCLES - FLAG_CYCLES - 1)
    except RuntimeError:
        return None
    return closed + FLAG_CYCLES


def lock_time_s(corner, calibrated=None):
    """Enable, amplitude settling, the waits and counts of search and calibration, then the closed loop."""
    calibrated = calibrated or calibration.calibrate(corner)
    if calibrated.failed:
        raise RuntimeError(f"calibration failed at {corner.name}, trials {calibrated.trials}")
    closed = closed_cycles(corner, calibrated)
    if closed is None:
        raise RuntimeError(f"no lock at {corner.name} in band {calibrated.band} within the lock wait")
    return AMPLITUDE_SETTLE_S + (calibrated.cycles + closed) / corner.f_ref


def fail_cycles(corner, calibrated=None):
    """Reference cycles from en to cal_fail, or None when the loop locks."""
    calibrated = calibrated or calibration.calibrate(corner)
    held = round(AMPLITUDE_SETTLE_S * corner.f_ref) + calibrated.cycles
    if calibrated.failed:
        return held + FAIL_CYCLES
    if closed_cycles(corner, calibrated) is None:
        return held + LOCK_WAIT_CYCLES + FAIL_CYCLES
    return None
