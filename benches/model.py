#!/usr/bin/env python3
# Model bench: block simulations, then the model's distortion, noise and trim steps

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


def main():
    try:
        env = blocks.environment()
        _, path = blocks.write_corner(env)
        loaded = model.load_corner(path)
    except (blocks.BlockError, model.CornerError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # the code that the published map gives for the model's own bandwidth
    untrimmed = model.figures(loaded, trim_map.DEFAULT_CODE)
    try:
        code = trim_map.code_for(untrimmed.bw)
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    trimmed = model.figures(loaded, code)
    print(f"model: {untrimmed.bw / 1e3:.1f} kHz at code {trim_map.DEFAULT_CODE}, code {code}", flush=True)

    # distortion and noise at that code
    print("model: third harmonic of a 200 mV pp pilot through the loop", flush=True)
    hd3 = model.hd3_dbc(loaded, code)
    low, high = model.passband(model.design(loaded, code))
    print(f"model: noise from {low / 1e3:.1f} to {high / 1e3:.1f} kHz (an estimate, with no periodic "
          "noise analysis in ngspice)", flush=True)
    noise = model.band_noise_uvrms(loaded, code)

    steps = model.trim_steps_pct(loaded)
    gains = loaded.gain_by_code
    default = gains[trim_map.DEFAULT_CODE]
    print(f"code = {code}")
    print(f"bw_untrimmed_khz = {untrimmed.bw / 1e3:.4f}")
    print(f"f0_khz = {trimmed.f0 / 1e3:.4f}")
    print(f"bw_khz = {trimmed.bw / 1e3:.4f}")
    print(f"peak_gain_db = {trimmed.peak_db:.4f}")
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"noise_uvrms = {noise:.2f}")
    print(f"gain_default = {default:.5f}")
    print(f"trim_step_min_pct = {min(steps):.4f}")
    print(f"trim_step_max_pct = {max(steps):.4f}")
    print(f"trim_reach_down_pct = {100 * (gains[0] / default - 1):.4f}")
    print(f"trim_reach_up_pct = {100 * (gains[-1] / default - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
