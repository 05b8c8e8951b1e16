"""Cold start from enable to the lock detector's verdict."""

from model import calibration, loop

AMPLITUDE_SETTLE_S = 1e-6
FLAG_S = 1.4e-9  # phase error that trips a PFD flag
CLEAN_CYCLES = 256
# A reference edge's flag reaches the lock detector three edges later, through the PFD's own flip-flop and two
# synchroniser stages, and locked is registered on that edge.
FLAG_CYCLES = 3


def lock_cycles(simulated, cycles_limit=20000):
    """Reference cycles from closing the loop until 256 cycles in a row pass with no flag."""
    clean = 0
    for cycle in range(cycles_limit):
        error = simulated.step(simulated.corner.ratio)
        clean = clean + 1 if abs(error) < FLAG_S else 0
        if clean == CLEAN_CYCLES:
            return cycle + 1
    raise RuntimeError(f"no lock within {cycles_limit} reference cycles after the loop closes")


def lock_time_s(corner, calibrated=None):
    """Enable, amplitude settling, the waits and counts of search and calibration, then the closed loop.

    The loop closes from the second held level, where the gain count left vctrl. The divider restarts
    with the reference when hold falls, so the first edges arrive together.
    """
    calibrated = calibrated or calibration.calibrate(corner)
    if calibrated.failed:
        raise RuntimeError(f"calibration failed at {corner.name}, trials {calibrated.trials}")
    simulated = loop.Loop(corner, calibrated.band, calibrated.code)
    simulated.start(calibration.SHIFT_LEVEL * corner.vdd, 0.0)
    closed = lock_cycles(simulated)
    return AMPLITUDE_SETTLE_S + (calibrated.cycles + closed + FLAG_CYCLES) / corner.f_ref
