# Trim bench helpers

import json
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim as bench

# the end of an untrimmed run's log, with the floating nodes' end values
END_LOG = (ROOT / "tests" / "cases" / "trim" / "end_state.log").read_text()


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


def start_table(tmp_path, default_code=bench.DEFAULT_CODE):
    """A table of start values for tt and slow"""
    state = bench.end_state(END_LOG)
    data = dict(generated_by="test", default_code=default_code, corners=dict(
        tt=dict(process="tt", vdd=1.2, temp=27.0, state=state),
        slow=dict(process="ss", vdd=1.08, temp=-20.0, state=state)))
    path = tmp_path / "start_state.json"
    path.write_text(json.dumps(data))
    return path, state


def test_only_a_run_without_mismatch_at_a_corner_of_the_table_gets_the_short_lead_in(tmp_path):
    print("lead-in of the untrimmed run with and without a seed, at corners in and out of the table")
    path, state = start_table(tmp_path)
    assert bench.first_run("", "tt", "1.2", "27", "tt", path) == (bench.SHORT_LEAD, state)
    assert bench.first_run("", "ss", "1.08", "-20", "slow", path) == (bench.SHORT_LEAD, state)
    assert bench.first_run("2", "tt", "1.2", "27", "tt", path) == (None, None)
    assert bench.first_run("", "ff", "1.32", "85", "fast", path) == (None, None)
    print("  a corner of the same name at other conditions, such as a crossing, is not in the table")
    assert bench.first_run("", "ss", "1.08", "85", "slow", path) == (None, None)
    assert bench.first_run("", "ff", "1.08", "-20", "slow", path) == (None, None)


def test_table_at_another_default_code_is_not_used(tmp_path):
    print("end states taken at another default code give the deck's lead-in")
    path, _ = start_table(tmp_path, bench.DEFAULT_CODE + 1)
    assert bench.first_run("", "tt", "1.2", "27", "tt", path) == (None, None)


@pytest.mark.parametrize("text", ["", "{", '{"default_code": 4}', '{"default_code": 4, "corners": '
                                  '{"tt": {"process": "tt", "vdd": 1.2, "temp": 27, "state": {"xp": 0.7}}}}'])
def test_unreadable_table_fails(tmp_path, text):
    print(f"a table holding {text[:40]!r} stops the bench")
    path = tmp_path / "start_state.json"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match="start values"):
        bench.first_run("", "tt", "1.2", "27", "tt", path)


def test_missing_table_fails(tmp_path):
    print("a missing table stops the bench")
    with pytest.raises(bench.BenchError, match="start values"):
        bench.first_run("", "tt", "1.2", "27", "tt", tmp_path / "absent.json")


def test_published_table_has_the_five_corners():
    print("the committed table holds an end state at the default code for every corner of the limits")
    data = json.loads(bench.START_STATE.read_text())
    assert data["default_code"] == bench.DEFAULT_CODE
    limits = tomllib.loads((ROOT / "signoff" / "biquad.limits.toml").read_text())
    for name in [corner["name"] for corner in limits["corner"]]:
        assert set(data["corners"][name]["state"]) == set(bench.STATE)


def test_simulator_failures_are_recognised():
    print("ngspice failure lines")
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 2e-06",
                 "tran simulation(s) aborted",
                 "Error: no such vector vout"):
        assert bench.FAILURE.search("Circuit: x\n" + line + "\n")
    assert not bench.FAILURE.search("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 10\n")
