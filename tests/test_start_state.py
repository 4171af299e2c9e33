# Start values of the trim bench, from its untrimmed runs

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import start_state
import trim

LOG = (ROOT / "tests" / "cases" / "trim" / "end_state.log").read_text()


def run_folder(tmp_path, corners, code=trim.DEFAULT_CODE, log=LOG):
    """A trim run folder with an untrimmed run at each corner"""
    for name in corners:
        folder = tmp_path / name / "untrimmed"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"Impulse response of the filter\n.param code={code}\n.end\n")
        (folder / "run.log").write_text(log)
    return tmp_path


def test_table_holds_each_corner_with_its_conditions(tmp_path):
    print("end states of tt and slow, with the process, supply and temperature of the limits")
    run = run_folder(tmp_path / "run", ["tt", "slow"])
    output = tmp_path / "start_state.json"
    assert start_state.main([str(run), "--corners", "tt,slow", "--output", str(output)]) == 0
    data = json.loads(output.read_text())
    assert data["default_code"] == trim.DEFAULT_CODE and "start_state.py" in data["generated_by"]
    assert data["corners"]["slow"]["process"] == "ss" and data["corners"]["slow"]["vdd"] == 1.08
    assert data["corners"]["slow"]["temp"] == -20.0
    assert data["corners"]["tt"]["state"]["loadn"] == pytest.approx(0.8052056303083)
    print("  and the trim bench reads it back at tt")
    lead, start = trim.first_run("", "tt", "1.2", "27", "tt", output)
    assert lead == trim.SHORT_LEAD and start == data["corners"]["tt"]["state"]


@pytest.mark.parametrize("case", ["missing corner", "other code", "no end value", "unknown corner"])
def test_incomplete_run_fails(tmp_path, case, capsys):
    print(f"a run folder with a {case} writes no table")
    names = "tt,slow" if case != "unknown corner" else "tt,midway"
    made = ["tt"] if case in ("missing corner", "unknown corner") else ["tt", "slow"]
    code = trim.DEFAULT_CODE + 1 if case == "other code" else trim.DEFAULT_CODE
    log = LOG.replace("vcmi_end", "vcmi_mid") if case == "no end value" else LOG
    run = run_folder(tmp_path / "run", made, code, log)
    output = tmp_path / "start_state.json"
    assert start_state.main([str(run), "--corners", names, "--output", str(output)]) == 1
    print(f"  {capsys.readouterr().err.strip()}")
    assert not output.exists()
