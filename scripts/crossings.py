#!/usr/bin/env python3
"""Run the filter's benches at each crossing of the specification's ranges"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "crossings.toml"
WORK = ROOT / "build" / "crossings"
WORKERS = 5
ROW = re.compile(r"(?m)^row (\S+), (not measured|met|missed|measured)\b.*$")


def read(path):
    """A configuration with its includes, as lists of corners, benches and rows"""
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    merged = {"corner": [], "bench": [], "spec": []}
    for name in [includes] if isinstance(includes, str) else includes:
        for key, entries in read(ROOT / name).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def judged_rows(rows, bench, corner):
    """Rows of a bench that a single run at a corner must measure"""
    return [row for row in rows
            if row["figure"].split(".")[0] == bench
            and corner in row.get("corners", [corner])
            and "samples" not in row]


def plan(config):
    """Crossing corners, the runs at them and the rows that no bench measures"""
    corners = [corner["name"] for corner in tomllib.loads(config.read_text()).get("corner", [])]
    merged = read(config)
    benches = [bench["name"] for bench in merged["bench"]]
    runs, idle = [], []
    for bench in benches:
        wanted = {corner: judged_rows(merged["spec"], bench, corner) for corner in corners}
        if any(wanted.values()):
            runs += [(bench, corner, [row["name"] for row in rows]) for corner, rows in wanted.items()]
        else:
            idle.append(bench)
    orphans = [row for row in merged["spec"]
               if row["figure"].split(".")[0] not in benches
               and any(corner in row.get("corners", [corner]) for corner in corners)
               and "samples" not in row]
    return corners, runs, idle, orphans


def run(config, bench, corner):
    """One bench at one corner, in a configuration copy of its own"""
    WORK.mkdir(parents=True, exist_ok=True)
    copy = WORK / f"{corner}.{bench}.toml"
    copy.write_text(config.read_text())
    print(f"crossings: running {bench} at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", str(copy.relative_to(ROOT)), bench,
                             "--corner", corner, "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (WORK / f"{corner}.{bench}.log").write_text(text)
    print(f"crossings: {bench} at {corner} finished with exit code {result.returncode}", flush=True)
    return result.returncode, text


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="run only at this crossing (repeatable)")
    options = parser.parse_args(arguments)
    config = options.config.resolve()

    # check the configuration before anything runs
    check = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    print(f"crossings: signoff validate {config.relative_to(ROOT)}: {check.stdout.strip()}{check.stderr.strip()}",
          flush=True)
    if check.returncode != 0:
        return 1

    # choose the runs
    corners, runs, idle, orphans = plan(config)
    for name in options.corner or []:
        if name not in corners:
            print(f"crossings: {name} is not a crossing corner of {config.name} ({', '.join(corners)})")
            return 1
    for name in options.bench or []:
        if name not in {bench for bench, _, _ in runs}:
            print(f"crossings: {name} is not a bench with rows at the crossing corners")
            return 1
    runs = [(bench, corner, rows) for bench, corner, rows in runs
            if (not options.bench or bench in options.bench)
            and (not options.corner or corner in options.corner)]
    for bench in idle:
        print(f"crossings: {bench} has no row judged at the crossing corners, so it is not run")

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(config, job[0], job[1]), runs))

    # every row that a run owes must be measured
    failures = 0
    for (bench, corner, rows), (code, text) in zip(runs, results):
        found = {match[1]: (match[2], match[0]) for match in ROW.finditer(text)}
        for row in rows:
            if row not in found:
                print(f"crossings: {row} at {corner}: not printed by {bench}")
                failures += 1
                continue
            status, line = found[row]
            print(line)
            if status == "not measured":
                failures += 1
        if code not in (0, 1):
            print(f"crossings: {bench} at {corner} exited with {code}\n{text}")
            failures += 1
    for row in [] if options.bench or options.corner else orphans:
        if row.get("stretch"):
            print(f"crossings: {row['name']} (stretch) is not measured, no bench in the configuration prints "
                  f"{row['figure']}")
        else:
            print(f"crossings: {row['name']} is not measured, no bench in the configuration prints {row['figure']}")
            failures += 1

    print(f"crossings: {len(runs)} runs, {failures} rows or runs not measured")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
