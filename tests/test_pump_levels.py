import subprocess
import sys
from pathlib import Path

import pytest

from benches import pump_levels

ROOT = Path(__file__).resolve().parent.parent


def test_targets_step_by_one_unit():
    assert [pump_levels.target(code) * 1e6 for code in range(4)] == pytest.approx([135, 180, 225, 270], abs=1e-9)


def test_errors_against_the_targets():
    found = pump_levels.errors([135e-6, 198e-6], [121.5e-6, 180e-6])
    assert found[0] == pytest.approx((0.0, -0.1), abs=1e-12)
    assert found[1] == pytest.approx((0.1, 0.0), abs=1e-12)


def test_schematic_pump_meets_its_targets(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/pump_levels.py"), str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    found = [float(line.split("=")[1]) for line in done.stdout.splitlines() if "_error_pct" in line]
    assert len(found) == 4 and all(abs(value) <= 100 * pump_levels.TOLERANCE for value in found)

