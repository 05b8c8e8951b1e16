"""Third-order passive loop filter: state equations and transfer to vctrl."""

import control
import numpy as np


def state_equations(values, load_f):
    """A, B for states (C1 voltage, C2 node, vctrl) and inputs (pump current, R1 noise, R3 noise)."""
    r1, c1, c2, r3 = values.r1_ohm, values.c1_f, values.c2_f, values.r3_ohm
    c3 = values.c3_f + load_f
    if not all(value > 0 for value in (r1, c1, c2, r3, c3)):
        raise ValueError("filter values must be positive")
    a = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
        [0, 1 / (r3 * c3), -1 / (r3 * c3)],
    ])
    # Noise sources are voltages in series with R1 and R3.
    b = np.array([
        [0, -1 / (r1 * c1), 0],
        [1 / c2, 1 / (r1 * c2), 1 / (r3 * c2)],
        [0, 0, -1 / (r3 * c3)],
    ])
    return a, b


def impedance(values, load_f, source=0):
    """Transfer from the pump current (source 0) or the noise of R1 (1) or R3 (2) to vctrl."""
    a, b = state_equations(values, load_f)
    return control.ss2tf(control.ss(a, b[:, [source]], [[0, 0, 1]], [[0]]))

