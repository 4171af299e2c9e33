#!/usr/bin/env python3
"""Write the trim bench's start values at each corner, from the end states of
its untrimmed runs at the default code

A run without mismatch that starts from its corner's own end state needs only
the short lead-in; one that starts from another corner's values needs the
deck's 4.5 us.
"""

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import trim

LIMITS = ROOT / "signoff" / "biquad.limits.toml"
OUTPUT = ROOT / "benches" / "start_state.json"


class StateError(Exception):
    pass


def corners_of_limits(path=LIMITS):
    """Process, supply and temperature of each corner of the filter's limits, by name"""
    return {corner["name"]: dict(process=corner["process"], vdd=float(corner["vdd"]), temp=float(corner["temp"]))
            for corner in tomllib.loads(Path(path).read_text())["corner"]}


def corner_state(folder):
    """End state of an untrimmed run at the default code, from its deck and log"""
    deck, log = folder / "untrimmed" / "run.sp", folder / "untrimmed" / "run.log"
    if not deck.exists() or not log.exists():
        raise StateError(f"no untrimmed run in {folder}")
    if f".param code={trim.DEFAULT_CODE}" not in deck.read_text().splitlines():
        raise StateError(f"{deck} is not at the default code {trim.DEFAULT_CODE}")
    try:
        return trim.end_state(log.read_text(errors="replace"))
    except trim.BenchError as error:
        raise StateError(f"{log}: {error}") from None


def table(run, names, corners):
    """The start values of each named corner, with the corner's conditions"""
    result = {}
    for name in names:
        if name not in corners:
            raise StateError(f"{name} is not a corner of the filter's limits")
        result[name] = dict(corners[name], state=corner_state(run / name))
    return dict(
        generated_by="scripts/start_state.py, from the trim bench's untrimmed runs (make start-state)",
        default_code=trim.DEFAULT_CODE,
        corners=result,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the trim bench's run folder, with a folder for each corner")
    parser.add_argument("--corners", required=True, help="corner names, comma-separated")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        data = table(args.run, args.corners.split(","), corners_of_limits())
    except StateError as error:
        print(f"start_state: {error}", file=sys.stderr)
        return 1
    args.output.write_text(json.dumps(data, indent=1) + "\n")
    print(f"start_state: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
