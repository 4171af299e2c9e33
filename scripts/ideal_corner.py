#!/usr/bin/env python3
"""Write the ideal corner file of the model tests from the design point"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import design

OUTPUT = ROOT / "tests" / "cases" / "model" / "ideal.json"
FEMTO = 1e-15


def main():
    # keep every field but the ideal design's gain and arrays
    data = json.loads(OUTPUT.read_text())
    ideal = design.ideal()
    data["generated_by"] = "scripts/ideal_corner.py from model/design.py ideal()"
    data["gain_by_code"] = [ideal.gain] * len(data["gain_by_code"])
    data["static_gain"] = ideal.gain
    # to the attofarad, so that the last bits of the solver's arithmetic do not change the file
    data["drawn_ff"] = {name: round(getattr(ideal, name) / FEMTO, 3) for name in ("cr1", "crf", "cr2", "c1", "c2", "c3")}
    OUTPUT.write_text(json.dumps(data, indent=1) + "\n")
    print(f"ideal_corner: G {ideal.gain:.5f}, wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
