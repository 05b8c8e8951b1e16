import subprocess
import sys
from pathlib import Path

from benches import track

ROOT = Path(__file__).resolve().parent.parent


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches/track.py"), *arguments], capture_output=True,
                          text=True, cwd=ROOT)


def test_schematic_integrator_meets_the_plan_at_tt(tmp_path):
    done = run("unity", str(tmp_path))
    assert done.returncode == 0, done.stderr
    unity = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("unity_khz")]
    assert len(unity) == 1
    assert track.PLAN_UNITY_HZ[0] <= unity[0] * 1e3 <= track.PLAN_UNITY_HZ[1]


def test_an_unknown_mode_fails():
    done = run("nomode")
    assert done.returncode == 1
    assert "unknown mode nomode" in done.stderr
