# Trim bench helpers

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim as bench

END_LOG = """Circuit: impulse response of the filter
No. of Data Rows : 93030
xp_end = 7.433729702363e-01
xn_end = 7.406237750197e-01
yp_end = 3.340616911406e-01
yn_end = 3.346122200595e-01
vcmi_end = 3.500026299529e-01
loadp_end = 8.080064731011e-01
loadn_end = 8.052056303083e-01
"""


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


def test_deck_takes_a_lead_in_and_start_values_last():
    print("deck at code 9 from an end state, 1.2 us lead-in")
    state = bench.end_state(END_LOG)
    text = bench.deck_text(9, "/run/header.spice", "/run/cells.spice", "1.2u", state)
    lines = [line for line in text.splitlines() if line.strip()]
    tail = lines[-(len(bench.STATE) + 3):]
    assert tail[0] == ".param code=9"
    assert tail[1] == ".param lead=1.2u"
    assert tail[2:-1] == [f".param {name}_start={state[name]!r}" for name in bench.STATE]
    assert tail[-1] == ".end"


def test_deck_names_every_start_value_it_sets():
    print("every start value sets an initial condition and is printed at the end")
    stimulus = (bench.DECK.parent / "stimulus.spice").read_text()
    deck = bench.DECK.read_text()
    for name in bench.STATE:
        assert f"={{{name}_start}}" in stimulus
        assert f"print {name}_end" in deck


def test_end_state_is_read_from_the_log():
    print("end state from the printed values")
    state = bench.end_state(END_LOG)
    assert list(state) == list(bench.STATE)
    assert state["xp"] == pytest.approx(0.7433729702363)
    assert state["loadn"] == pytest.approx(0.8052056303083)


def test_missing_end_value_fails():
    print("a log without vcmi_end")
    text = "\n".join(line for line in END_LOG.splitlines() if not line.startswith("vcmi_end"))
    with pytest.raises(bench.BenchError, match="vcmi"):
        bench.end_state(text)


def test_only_a_typical_run_without_mismatch_gets_the_short_lead_in():
    print("lead-in of the untrimmed run with and without a seed, at and off typical")
    assert bench.first_lead("", "1.2", "27") == bench.SHORT_LEAD
    assert bench.first_lead("2", "1.2", "27") is None
    assert bench.first_lead("", "1.08", "27") is None
    assert bench.first_lead("", "1.2", "85") is None


def test_simulator_failures_are_recognised():
    print("ngspice failure lines")
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 2e-06",
                 "tran simulation(s) aborted",
                 "Error: no such vector vout"):
        assert bench.FAILURE.search("Circuit: x\n" + line + "\n")
    assert not bench.FAILURE.search("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 10\n")
