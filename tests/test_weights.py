import subprocess
import sys
from pathlib import Path

import pytest

from benches import weights

ROOT = Path(__file__).resolve().parent.parent


def log(values):
    return "\n".join(f"CAP {code} {value}" for code, value in values.items()) + "\nRUN DONE\n"


def test_capacitances_read_every_code():
    found = weights.capacitances(log({0: 1.2e-12, 1: 1.215e-12, 2: 1.23e-12, 4: 1.26e-12, 8: 1.32e-12}))
    assert found[8] == pytest.approx(1.32e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("values", [{0: 1e-12, 1: 1e-12, 2: 1e-12, 4: 1e-12},
                                    {0: 1e-12, 1: 1e-12, 2: 1e-12, 4: 1e-12, 8: float("nan")},
                                    {0: 1e-12, 1: 1e-12, 2: 1e-12, 4: 1e-12, 8: -1e-12}])
def test_capacitances_bad_log_raises(values):
    with pytest.raises(ValueError):
        weights.capacitances(log(values))


def test_ratios_of_a_binary_bank_are_two():
    added, ratio = weights.ratios({0: 1.0e-12, 1: 1.015e-12, 2: 1.03e-12, 4: 1.06e-12, 8: 1.12e-12})
    assert added[3] == pytest.approx(120e-15, rel=1e-6, abs=0)
    assert ratio == pytest.approx([2.0, 2.0, 2.0])


def test_ratios_bit_adding_nothing_raises():
    with pytest.raises(ValueError):
        weights.ratios({0: 1.0e-12, 1: 1.0e-12, 2: 1.03e-12, 4: 1.06e-12, 8: 1.12e-12})


def test_schematic_bank_is_binary(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/weights.py"), str(tmp_path)], capture_output=True,
                          text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    ratios = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("ratio_b")]
    assert len(ratios) == 3 and all(weights.RATIO[0] <= value <= weights.RATIO[1] for value in ratios)
