#!/usr/bin/env python3
# Trim-margin bench: G at the end codes against the G that trims the model

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks
import filter as model
import trim_map

# G at the end codes and the default code is all that the bench reads, so the
# block simulation of G runs these three codes alone, each on its own.
CODES = tuple(sorted({0, trim_map.DEFAULT_CODE, model.CODES - 1}))


def margins(corner, default_code=trim_map.DEFAULT_CODE):
    """Figures of the bench from a corner: G*, G at the end codes and at the default code"""
    star = model.gain_for_bandwidth(corner)
    gains = corner.gain_by_code
    return {
        "trim_margin_down_pct": 100 * (star / gains[0] - 1),
        "trim_margin_up_pct": 100 * (1 - star / gains[-1]),
        "gain_star": star,
        "gain_code0": gains[0],
        "gain_code15": gains[-1],
        "gain_default": gains[default_code],
    }


def main():
    # The amplifier noise and the gain polynomial come along with the other
    # blocks, because together they take about a second of the run; G at the
    # three codes takes about 10 s, against 32 s for the sixteen.
    try:
        env = blocks.environment()
        _, path = blocks.write_corner(env, CODES)
        corner = model.load_corner(path, CODES)
    except (blocks.BlockError, model.CornerError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1

    # solve G* in the model
    print("margin: solving the G that puts the model's bandwidth at 500 kHz", flush=True)
    try:
        figures = margins(corner)
    except ValueError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        digits = 4 if name.endswith("_pct") else 5
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
