"""Writes the model's corner parameters from a model bench's run folders into tests/cases/corners for the logic bench.

Usage: python3 benches/save_corners.py RUN_NAME MODEL_RUN_DIR...
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import parameters  # noqa: E402

CASES = ROOT / "tests" / "cases" / "corners"


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    run_name = sys.argv[1]
    CASES.mkdir(parents=True, exist_ok=True)
    for folder in map(Path, sys.argv[2:]):
        corner = parameters.load(folder / "parameters.json")
        record = {
            "generated": f"by benches/save_corners.py from parameters.json of the model bench in {run_name}",
            "corner": json.loads(json.dumps(parameters.to_dict(corner))),
        }
        (CASES / f"{corner.name}.json").write_text(json.dumps(record, indent=1) + "\n")
        print(f"{corner.name}: {CASES / f'{corner.name}.json'}")


if __name__ == "__main__":
    main()
