"""Impulse sensitivity function of an oscillator from the crossings of a kicked and an unkicked run."""

from dataclasses import dataclass

import numpy as np


@dataclass
class Sensitivity:
    """ISF samples at the kick phases and its Fourier fit.

    Phase is in radians after a rising crossing of the unkicked run. Gamma is the phase advance for a kick of
    the tank's charge swing, so a positive charge that makes the crossings come earlier gives a positive value.
    """

    phase: np.ndarray
    gamma: np.ndarray
    cosine: np.ndarray
    sine: np.ndarray
    dc: float
    rms: float
    period: float

    def at(self, phase):
        """Fitted ISF at the given phases."""
        phase = np.asarray(phase, dtype=float)
        order = np.arange(1, len(self.cosine) + 1)
        angle = np.multiply.outer(phase, order)
        return self.dc + np.cos(angle) @ self.cosine + np.sin(angle) @ self.sine


def _times(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f"{what} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"NaN or infinite value in {what}")
    if not np.all(np.diff(values) > 0):
        raise ValueError(f"{what} do not increase")
    return values


@dataclass
class Response:
    """Phase response to each kick, as delays of the kicked run's crossings in seconds.

    A kick moves the crossings at once by `fast`. It also moves the amplitude, which pulls the frequency
    while it dies out with time constant `tau`, ringing period `ring` (infinite when it does not ring) and
    phase `turn`, so the crossings move on by `slow` in all. `spread` is the standard error of fast + slow.
    """

    phase: np.ndarray
    fast: np.ndarray
    slow: np.ndarray
    tau: float
    ring: float
    turn: float
    period: float
    residual: float
    spread: np.ndarray

    @property
    def eventual(self):
        return self.fast + self.slow


def pairs(reference, kicked):
    """Delay of each kicked crossing from its nearest reference crossing, and that reference crossing."""
    nearest = np.clip(np.searchsorted(reference, kicked), 1, len(reference) - 1)
    nearest = np.where(np.abs(reference[nearest - 1] - kicked) < np.abs(reference[nearest] - kicked),
                       nearest - 1, nearest)
    if len(np.unique(nearest)) != len(nearest):
        raise ValueError("two kicked crossings pair with one reference crossing")
    return kicked - reference[nearest], reference[nearest]


def settling(time, tau, ring, turn):
    """Phase that a frequency offset exp(-t / tau) cos(2 pi t / ring + turn) gathers by time t, 1 at the end."""
    time = np.asarray(time, dtype=float)
    rate = complex(-1 / tau, 0 if np.isinf(ring) else 2 * np.pi / ring)
    start = np.exp(1j * turn)
    whole = (-start / rate).real
    if abs(whole) < 1e-9 * abs(start / rate):
        raise ValueError("this settling gathers no phase in the end")
    return np.where(time > 0, (start * np.expm1(rate * np.maximum(time, 0)) / rate).real / whole, 0.0)


def _basis(phase, harmonics):
    angle = np.multiply.outer(phase, np.arange(1, harmonics + 1))
    return np.column_stack([np.ones_like(phase), np.cos(angle), np.sin(angle)])


def responses(reference, kicked, kicks, nodes=None, skip=2, harmonics=2, taus=None, rings=None, turns=None,
              limit=0.25):
    """Fast and slow phase response to each kick from the crossings of an unkicked and a kicked run.

    The delay of the kicked run is fitted by least squares as a sum over kicks of a step, free for each
    kick, and of a slow part that follows `settling` from the kick. The slow part's size is a Fourier series
    of the kick's phase up to `harmonics` for each node (`nodes` labels the kicks), and its time constant,
    ringing period (in periods) and turn are one for all kicks, scanned over a grid. Crossings within `skip`
    periods after a kick are left out while the tank settles. The fit must pin the kicks' eventual shifts to
    within `limit` of their rms.
    """
    reference = _times(reference, "reference crossings")
    kicked = _times(kicked, "kicked crossings")
    kicks = _times(kicks, "kick times")
    nodes = np.zeros(len(kicks), dtype=int) if nodes is None else np.asarray(nodes)
    if nodes.shape != kicks.shape:
        raise ValueError("one node label for each kick")
    if len(reference) < 3:
        raise ValueError("fewer than three reference crossings")
    period = float(np.median(np.diff(reference)))
    if np.any(np.abs(np.diff(reference) - period) > 0.1 * period):
        raise ValueError("reference crossings are not evenly spaced within 10 %")
    if kicks[0] <= max(reference[0], kicked[0]) or kicks[-1] >= min(reference[-1], kicked[-1]):
        raise ValueError("kicks must lie inside both runs' crossings")
    delay, at = pairs(reference, kicked)
    if np.any(np.abs(delay) > 0.25 * period):
        raise ValueError("a kicked crossing is more than a quarter period from every reference crossing")
    taus = np.geomspace(0.5, 100, 24) if taus is None else np.asarray(taus, dtype=float)
    rings = np.concatenate(([np.inf], np.geomspace(8, 400, 10))) if rings is None else np.asarray(rings, float)
    turns = np.linspace(-1.5, 1.5, 7) if turns is None else np.asarray(turns, dtype=float)

    use = np.ones(len(at), dtype=bool)
    for kick in kicks:
        use &= ~((at > kick) & (at < kick + skip * period))
    after = np.subtract.outer(at[use], kicks) / period
    late = after > 0
    count = np.sum(late, axis=0)
    if np.any(count[:-1] - count[1:] < 2) or count[-1] < 4:
        raise ValueError("too few crossings between kicks to read each one")
    if np.sum(~late[:, 0]) < 2:
        raise ValueError("fewer than two crossings before the first kick")
    last = reference[np.searchsorted(reference, kicks) - 1]
    phase = 2 * np.pi * ((kicks - last) / period % 1.0)
    labels = list(dict.fromkeys(nodes.tolist()))
    # slow part of each kick from the Fourier coefficients of its node
    size = np.zeros((len(kicks), len(labels) * (2 * harmonics + 1)))
    for index, label in enumerate(labels):
        mine = nodes == label
        size[mine, index * (2 * harmonics + 1):(index + 1) * (2 * harmonics + 1)] = _basis(phase[mine], harmonics)
    if len(kicks) + size.shape[1] + 1 >= int(np.sum(use)):
        raise ValueError("more unknowns than crossings")

    best = None
    fixed = np.column_stack([np.ones(len(after)), late.astype(float)])
    for tau in taus:
        for ring in rings:
            for turn in (turns if np.isfinite(ring) else [0.0]):
                try:
                    shape = settling(after, tau, ring, turn)
                except ValueError:
                    continue
                design = np.hstack([fixed, shape @ size])
                solution = np.linalg.lstsq(design, delay[use], rcond=None)[0]
                residual = float(np.sqrt(np.mean((design @ solution - delay[use]) ** 2)))
                if best is None or residual < best[0] * (1 - 1e-9):
                    best = (residual, tau, ring, turn, solution, design)
    residual, tau, ring, turn, solution, design = best
    count = len(kicks)
    fast = solution[1:count + 1]
    slow = size @ solution[count + 1:]
    eventual = fast + slow
    # eventual shifts as a linear map of the fitted parameters, for their standard errors
    mapping = np.hstack([np.zeros((count, 1)), np.eye(count), size])
    freedom = max(len(design) - design.shape[1], 1)
    covariance = np.linalg.pinv(design.T @ design) * np.sum((design @ solution - delay[use]) ** 2) / freedom
    spread = np.sqrt(np.abs(np.einsum("ij,jk,ik->i", mapping, covariance, mapping)))
    rms = np.sqrt(np.mean(eventual ** 2))
    uncertain = np.sqrt(np.mean(spread ** 2))
    if uncertain > limit * rms:
        raise ValueError(f"the fit leaves the kicks' eventual shifts uncertain by {uncertain:.3g} s against "
                         f"{rms:.3g} s rms (tau {tau:.3g}, ring {ring:.3g} periods)")
    return Response(phase=phase, fast=fast, slow=slow, tau=float(tau * period), ring=float(ring * period),
                    turn=float(turn), period=period, residual=residual, spread=spread)


def fit(phase, moved, period, charge, charge_swing, harmonics=3):
    """ISF from the delays that kicks of `charge` coulombs caused, for a node of the given charge swing.

    Gamma = 2 pi * advance / T * q_max / delta_q at each kick, with advance the kicked run's crossings moving
    earlier. Its dc and rms come from a least-squares Fourier fit up to `harmonics`, so kick phases need not
    be evenly spread, only without a gap wider than the fit can bridge.
    """
    phase = np.asarray(phase, dtype=float)
    moved = np.asarray(moved, dtype=float)
    if phase.ndim != 1 or phase.shape != moved.shape:
        raise ValueError("phase and delay must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(moved))):
        raise ValueError("NaN or infinite phase or delay")
    if not np.isfinite(period) or period <= 0:
        raise ValueError("period must be finite and positive")
    if not np.isfinite(charge) or charge == 0:
        raise ValueError("kick charge must be finite and non-zero")
    if not np.isfinite(charge_swing) or charge_swing <= 0:
        raise ValueError("charge swing must be finite and positive")
    if harmonics < 1:
        raise ValueError("at least one harmonic")
    if len(phase) < 2 * harmonics + 3:
        raise ValueError(f"{len(phase)} kicks for a fit of {harmonics} harmonics, need {2 * harmonics + 3}")
    ordered = np.sort(phase % (2 * np.pi))
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 2 * np.pi])))
    if gaps.max() > np.pi / harmonics:
        raise ValueError(f"kick phases leave a gap of {gaps.max():.2f} rad, over pi/{harmonics}")

    gamma = -2 * np.pi * moved / period * charge_swing / charge
    order = np.arange(1, harmonics + 1)
    angle = np.multiply.outer(phase, order)
    design = np.column_stack([np.ones_like(phase), np.cos(angle), np.sin(angle)])
    solution = np.linalg.lstsq(design, gamma, rcond=None)[0]
    dc, cosine, sine = float(solution[0]), solution[1:harmonics + 1], solution[harmonics + 1:]
    rms = float(np.sqrt(dc ** 2 + 0.5 * np.sum(cosine ** 2 + sine ** 2)))
    return Sensitivity(phase=phase, gamma=gamma, cosine=cosine, sine=sine, dc=dc, rms=rms, period=period)


def isf(reference, kicked, kicks, charge, charge_swing, harmonics=3):
    """ISF of one node that every kick of the run went into, from the eventual phase shift of each kick."""
    response = responses(reference, kicked, kicks)
    return fit(response.phase, response.eventual, response.period, charge, charge_swing, harmonics)


def sideband(sensitivity, phase, low, high, offsets):
    """Single-sideband phase noise L(f), in 1/Hz, of one node's cyclostationary noise current.

    sensitivity is the ISF over the charge swing (rad/C) at phase points spread evenly over one cycle. The
    noise at each phase point is a stationary source scaled by the square root of its density there: low
    holds the density (A^2/Hz, one-sided) at each phase and offset, high at each phase near n times the
    carrier, n = 1, 2, ... Part n of ISF times that scale takes the density near n times the carrier and
    part 0 takes the density at the offset, which is where flicker enters (Hajimiri and Lee, 1998).
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    phase = np.asarray(phase, dtype=float)
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    points = len(phase)
    if sensitivity.shape != (points,) or phase.ndim != 1 or points < 4:
        raise ValueError("sensitivity and phase must be 1-D, equal in length, with at least 4 points")
    if low.shape != (points, len(offsets)) or high.ndim != 2 or high.shape[0] != points:
        raise ValueError("densities must have one row for each phase point and one column for each frequency")
    for values, what in ((sensitivity, "sensitivity"), (phase, "phase"), (low, "density"), (high, "density"),
                         (offsets, "offset")):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"NaN or infinite {what}")
    if np.any(low < 0) or np.any(high < 0):
        raise ValueError("negative noise density")
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    step = 2 * np.pi / points
    if np.any(np.abs(phase - phase[0] - step * np.arange(points)) > 1e-6 * step):
        raise ValueError("phase points must be spread evenly over one cycle")

    d0 = np.mean(sensitivity[:, None] * np.sqrt(low), axis=0)
    harmonic = 0.0
    for order in range(1, high.shape[1] + 1):
        dn = np.mean(sensitivity * np.sqrt(high[:, order - 1]) * np.exp(-1j * order * phase))
        harmonic += 2 * abs(dn) ** 2
    return (d0 ** 2 + harmonic) / (2 * np.pi * offsets) ** 2 / 2
