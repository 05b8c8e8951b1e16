"""Pump levels: the up and down current of each pump code against its target, 45 uA times (3 + code), from one
operating point of the bias and the pump alone at tt with vctrl at vdd/2.

Each current must lie within 10 % of its target. The run takes seconds, so it serves the test command and the
planted pump fault, while the model bench reads the same currents at every corner.

python3 benches/pump_levels.py [folder]    runs in folder (default build/pump_levels) and prints each code's error
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks import pump  # noqa: E402
from benches.blocks.context import BenchError  # noqa: E402
from benches.blocks.typical import VDD, Typical  # noqa: E402
from measure import ngspice  # noqa: E402

TOLERANCE = 0.10
CELLS = ("bias_cgm", "cp")


def target(code):
    return pump.NOMINAL_UNIT * (3 + code)


def errors(up, down):
    """Relative error of each code's up and down current against its target."""
    return [((a - target(code)) / target(code), (b - target(code)) / target(code))
            for code, (a, b) in enumerate(zip(up, down))]


def main():
    folder = (Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/pump_levels").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        up, down = pump.currents(Typical(folder, CELLS), VDD / 2)
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as problem:
        print(f"pump levels: {problem}", file=sys.stderr)
        return 1
    found = errors(up, down)
    for code, ((a, b), (error_up, error_down)) in enumerate(zip(zip(up, down), found)):
        print(f"code{code}_up_ua = {a * 1e6:.2f}")
        print(f"code{code}_down_ua = {b * 1e6:.2f}")
        print(f"code{code}_error_pct = {100 * max(error_up, error_down, key=abs):.2f}")
    wrong = [(code, error) for code, pair in enumerate(found) for error in pair if abs(error) > TOLERANCE]
    if wrong:
        listed = ", ".join(f"code {code} {100 * error:+.1f} %" for code, error in wrong)
        print(f"pump levels: pump current off its target: {listed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
