# Trim bench helpers

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim as bench


def test_deck_sets_the_code_last_and_resolves_includes():
    print("deck at code 11 with absolute includes")
    text = bench.deck_text(11, "/run/header.spice", "/run/cells.spice")
    lines = [line for line in text.splitlines() if line.strip()]
    assert lines[0] == "Impulse response of the filter"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert lines[-2] == ".param code=11"
    assert lines[-1] == ".end"
    includes = [line.split()[1] for line in lines[3:] if line.startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).exists() for path in includes)


def test_simulator_failures_are_recognised():
    print("ngspice failure lines")
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 2e-06",
                 "tran simulation(s) aborted",
                 "Error: no such vector vout"):
        assert bench.FAILURE.search("Circuit: x\n" + line + "\n")
    assert not bench.FAILURE.search("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 10\n")
