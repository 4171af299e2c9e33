#!/usr/bin/env python3
# Agreement bench: model bandwidth against one transistor impulse response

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
import response_post
import trim


def main():
    try:
        env = blocks.environment()
        process = os.environ["SIGNOFF_PROCESS"]

        # block simulations and the model at the default code
        corner, path = blocks.write_corner(env)
        predicted = model.figures(model.load_corner(path), trim.DEFAULT_CODE)

        # the filter's impulse response at the same code
        first = trim.first_run(os.environ.get("SIGNOFF_SEED", ""), process, env["vdd"],
                               env["temp"], env["corner"])
        measured, _ = trim.untrimmed_run(env["work"] / "response", env["header"], env["netlist"], *first)
    except (blocks.BlockError, model.CornerError, trim.BenchError, response_post.MeasurementError,
            ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"agreement: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 1

    # the corner file that the published map was built from
    try:
        published = model.load_corner(ROOT / "model" / "corner_tt.json")
    except model.CornerError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    drift = max(abs(fresh / old - 1) for fresh, old in zip(corner["gain_by_code"], published.gain_by_code))

    model_khz = predicted.bw / 1e3
    transistor_khz = measured["bw_khz"]
    print(f"bw_model_khz = {model_khz:.4f}")
    print(f"bw_transistor_khz = {transistor_khz:.4f}")
    print(f"bw_error_pct = {100 * abs(model_khz / transistor_khz - 1):.4f}")
    print(f"f0_model_khz = {predicted.f0 / 1e3:.4f}")
    print(f"f0_transistor_khz = {measured['f0_khz']:.4f}")
    print(f"peak_model_db = {predicted.peak_db:.4f}")
    print(f"peak_transistor_db = {measured['peak_gain_db']:.4f}")
    print(f"map_corner_drift_pct = {100 * drift:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
