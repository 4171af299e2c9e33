#!/usr/bin/env python3
# Trim bench: untrimmed response, code from the map, trimmed response

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# keep numpy on one thread, since signoff runs many benches at once
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks
import response_post
import trim_map

DECK = ROOT / "benches" / "response.sp"
DEFAULT_CODE = trim_map.DEFAULT_CODE

# lead-in where the run starts near its operating point
# A run without mismatch starts from the end state of an earlier untrimmed run
# at its own corner, from the table that make start-state writes, and a trimmed
# run starts from the end state of the untrimmed one, so both need little more
# than the 1 us baseline. A mismatch sample, or a corner that the table lacks,
# keeps the deck's lead-in: at 1.08 V the deck's start values are tens of
# millivolts off and a short lead-in failed the baseline check.
SHORT_LEAD = "1.2u"
START_STATE = ROOT / "benches" / "start_state.json"

STATE = ("xp", "xn", "yp", "yn", "vcmi", "loadp", "loadn")
STATE_LINE = re.compile(r"(?m)^(\w+)_end\s*=\s*(\S+)\s*$")


FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b.*$|Timestep too small.*$|simulation\(s\) aborted|"
                     r"Unable to open input file.*$")


class BenchError(Exception):
    pass


def deck_text(code, header, netlist, lead=None, start=None):
    """The response deck with the corner's header and cells, at a trim code

    A lead-in and start values of the floating nodes, where given, replace
    the deck's own.
    """
    tail = [f".param code={code}"]
    if lead is not None:
        tail.append(f".param lead={lead}")
    for name, value in (start or {}).items():
        tail.append(f".param {name}_start={value!r}")
    return blocks.deck_text(DECK, header, netlist, tail)


def end_state(text):
    """Floating-node voltages that a run printed at its end, by name"""
    found = {name: float(value) for name, value in STATE_LINE.findall(text) if name in STATE}
    missing = [name for name in STATE if name not in found]
    if missing:
        raise BenchError(f"the run printed no end value of {', '.join(missing)}")
    return found


def start_values(process, vdd, temp, corner, path=START_STATE):
    """Start values of the floating nodes for an untrimmed run without mismatch,
    None where the table has no entry for these conditions at the default code"""
    try:
        data = json.loads(Path(path).read_text())
        entry = data["corners"].get(corner) if data["default_code"] == DEFAULT_CODE else None
        if entry is None:
            return None
        same = (entry["process"] == process and abs(entry["vdd"] - float(vdd)) < 1e-6
                and abs(entry["temp"] - float(temp)) < 1e-6)
        return {name: float(entry["state"][name]) for name in STATE} if same else None
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"the start values in {path} cannot be read: {error!r}") from None


def first_run(seed, process, vdd, temp, corner, path=START_STATE):
    """Lead-in and start values of the untrimmed run, None for the deck's own"""
    start = None if seed.strip() else start_values(process, vdd, temp, corner, path)
    return (SHORT_LEAD, start) if start else (None, None)


def simulate(code, folder, header, netlist, lead=None, start=None):
    """Run the response deck at a code in its own folder, and return its figures and end state"""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(code, header, netlist, lead, start))
    print(f"trim: simulating code {code} with the lead-in {lead or 'of the deck'} in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} at code {code}, see {folder / 'run.log'}")
    failure = FAILURE.search(text)
    if failure:
        raise BenchError(f"ngspice reported '{failure[0].strip()}' at code {code}, see {folder / 'run.log'}")
    return response_post.measure(folder / "response.dat"), end_state(text)


def untrimmed_run(work, header, netlist, lead, start):
    """The run at the default code; one that started from the table's values
    and failed a check of its record runs again with the deck's lead-in"""
    try:
        return simulate(DEFAULT_CODE, work / "untrimmed", header, netlist, lead, start)
    except response_post.MeasurementError as error:
        if start is None:
            raise
        print(f"trim: {error}, from the start values of {START_STATE.name}, which make start-state "
              "writes anew; running again with the deck's lead-in, the first run kept in untrimmed_stale",
              flush=True)
        shutil.rmtree(work / "untrimmed_stale", ignore_errors=True)
        (work / "untrimmed").rename(work / "untrimmed_stale")
        return simulate(DEFAULT_CODE, work / "untrimmed", header, netlist)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        seed = os.environ.get("SIGNOFF_SEED", "")
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = os.environ["SIGNOFF_VDD"]
        temp = os.environ["SIGNOFF_TEMP"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"trim: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    try:
        # measure at the default code
        untrimmed, state = untrimmed_run(work, header, netlist, *first_run(seed, process, vdd, temp, corner))
        bandwidth = untrimmed["bw_khz"] * 1e3
        print(f"trim: untrimmed bandwidth {untrimmed['bw_khz']:.2f} kHz", flush=True)

        # map the bandwidth to a code and measure again, unless it is the same code
        code = trim_map.code_for(bandwidth)
        print(f"trim: code {code}", flush=True)
        if code == DEFAULT_CODE:
            print("trim: the default code stands, so the untrimmed run is the trimmed one", flush=True)
            trimmed = untrimmed
        else:
            # start from the untrimmed run's end state
            trimmed, _ = simulate(code, work / "trimmed", header, netlist, SHORT_LEAD, state)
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
