"""The logic's cocotb benches on Icarus: mash111, gain_cal, pll_ctrl closed around the model, and the reset test."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import runner  # noqa: E402

BENCHES = [
    ("test_mash111", "mash111", ["mash111"]),
    ("test_gain_cal", "gain_cal", ["gain_cal"]),
    ("test_pll_ctrl", "pll_ctrl", runner.PLL_CTRL_SOURCES),
    ("test_reset", "pll_ctrl", runner.PLL_CTRL_SOURCES),
]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    failures, cases = 0, 0
    for module, toplevel, sources in BENCHES:
        try:
            results = runner.run(module, toplevel, sources, folder / module)
        except runner.RunError as error:
            sys.exit(f"{module}: {error}")
        for name, tags in results.items():
            print(f"{module}.{name}: {'passed' if not tags else ', '.join(tags)}")
        failures += sum(1 for tags in results.values() if tags)
        cases += len(results)
    print(f"failures = {failures}")
    print(f"cases = {cases}")


if __name__ == "__main__":
    main()
