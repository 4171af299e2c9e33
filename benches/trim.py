#!/usr/bin/env python3
# Trim bench: untrimmed response, code from the map, trimmed response

import os
import re
import subprocess
import sys
from pathlib import Path

# keep numpy on one thread, since signoff runs many benches at once
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import response_post
import trim_map

DECK = ROOT / "benches" / "response.sp"
DEFAULT_CODE = trim_map.DEFAULT_CODE


FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b.*$|Timestep too small.*$|simulation\(s\) aborted|"
                     r"Unable to open input file.*$")


class BenchError(Exception):
    pass


def deck_text(code, header, netlist):
    """The response deck with the corner's header and cells, at a trim code"""
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        # resolve the deck's own includes from its folder
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            line = f".include {(DECK.parent / match[1]).resolve()}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body,
                      f".param code={code}", ".end", ""])


def simulate(code, folder, header, netlist):
    """Run the response deck at a code in its own folder and measure it"""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(code, header, netlist))
    print(f"trim: simulating code {code} in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} at code {code}, see {folder / 'run.log'}")
    failure = FAILURE.search(text)
    if failure:
        raise BenchError(f"ngspice reported '{failure[0].strip()}' at code {code}, see {folder / 'run.log'}")
    return response_post.measure(folder / "response.dat")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"trim: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    try:
        # measure at the default code
        untrimmed = simulate(DEFAULT_CODE, work / "untrimmed", header, netlist)
        bandwidth = untrimmed["bw_khz"] * 1e3
        print(f"trim: untrimmed bandwidth {untrimmed['bw_khz']:.2f} kHz", flush=True)

        # map the bandwidth to a code and measure again, unless it is the same code
        code = trim_map.code_for(bandwidth)
        print(f"trim: code {code}", flush=True)
        if code == DEFAULT_CODE:
            print("trim: the default code stands, so the untrimmed run is the trimmed one", flush=True)
            trimmed = untrimmed
        else:
            trimmed = simulate(code, work / "trimmed", header, netlist)
    except (BenchError, response_post.MeasurementError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"bw_untrimmed_khz = {untrimmed['bw_khz']:.4f}")
    print(f"code = {code}")
    for name in ("f0_khz", "bw_khz", "peak_gain_db", "rejection_db", "tail_db", "baseline_mv"):
        print(f"{name} = {trimmed[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
