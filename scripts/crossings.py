#!/usr/bin/env python3
"""Run every bench once at each crossing of the specification's ranges"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "crossings.toml"
CORNERS = ["ff_hot_low", "ff_cold_low", "ss_hot", "ss_bcs", "ff_wcs"]
BENCHES = ["trim", "settle", "linearity", "switch_ron", "clock"]
WORKERS = 5


def run(corner, bench):
    """One bench at one corner, in a configuration copy of its own"""
    work = ROOT / "build" / "crossings"
    work.mkdir(parents=True, exist_ok=True)
    config = work / f"{corner}.{bench}.toml"
    config.write_text(CONFIG.read_text())
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench,
                             "--corner", corner, "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"{corner}.{bench}.log").write_text(text)
    rows = re.findall(r"(?m)^row .*$", text)
    print(f"crossings: {bench} at {corner}: {len(rows)} rows", flush=True)
    return corner, bench, rows, text


def main():
    jobs = [(corner, bench) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    # summarise every row, and fail on any row that was not measured
    missing = 0
    for corner, bench, rows, text in results:
        if not rows:
            print(f"{bench} at {corner}: no row measured\n{text}")
            missing += 1
        for row in rows:
            print(row)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
