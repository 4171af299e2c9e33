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

import blocks
import response_post
import trim_map

DECK = ROOT / "benches" / "response.sp"
DEFAULT_CODE = trim_map.DEFAULT_CODE

# lead-in where the run starts near its operating point
# A run without mismatch at 1.2 V and 27 C starts from the deck's start values,
# which were taken there, and a trimmed run starts from the end state of the
# untrimmed one, so both need little more than the 1 us baseline. Every other
# untrimmed run keeps the deck's lead-in: at 1.08 V the start values are tens
# of millivolts off and a short lead-in failed the baseline check.
SHORT_LEAD = "1.2u"
TYPICAL = (1.2, 27.0)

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


def first_lead(seed, vdd, temp):
    """Lead-in of the untrimmed run, None for the deck's own"""
    typical = abs(float(vdd) - TYPICAL[0]) < 1e-6 and abs(float(temp) - TYPICAL[1]) < 1e-6
    return SHORT_LEAD if typical and not seed.strip() else None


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


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        seed = os.environ.get("SIGNOFF_SEED", "")
        vdd = os.environ["SIGNOFF_VDD"]
        temp = os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        print(f"trim: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    try:
        # measure at the default code
        untrimmed, state = simulate(DEFAULT_CODE, work / "untrimmed", header, netlist, first_lead(seed, vdd, temp))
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
