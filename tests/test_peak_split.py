# Split of the peak gain between two corners

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import filter as model
import peak_split

TYPICAL = ROOT / "model" / "corner_tt.json"


def changed(tmp_path, edit):
    """A copy of the typical corner file with one edit"""
    data = json.loads(TYPICAL.read_text())
    edit(data)
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    return model.load_corner(path)


def test_identical_corners_split_to_zero(tmp_path):
    print("a corner against a copy of itself: every share is zero and the code stays")
    reference = model.load_corner(TYPICAL)
    steps = peak_split.split(reference, changed(tmp_path, lambda data: None))
    assert {result.code for _, result in steps} == {steps[0][1].code}
    for group, (at_code, at_star) in peak_split.shares(steps).items():
        assert at_code == 0.0 and at_star == 0.0, group


def test_plate_parasitics_land_in_their_group(tmp_path):
    print("20 fF more on the CRf plate moves the peak gain, all of it in the plate parasitics")
    reference = model.load_corner(TYPICAL)

    def edit(data):
        data["parasitic_ff"]["plate_rf"] += 20.0

    steps = peak_split.split(reference, changed(tmp_path, edit))
    shares = peak_split.shares(steps)
    total = steps[-1][1].peak_star_db - steps[0][1].peak_star_db
    print("  " + ", ".join(f"{group} {at_star:+.4f} dB" for group, (_, at_star) in shares.items()))
    assert abs(total) > 0.01
    assert shares["plate parasitics"][1] == pytest.approx(total, abs=1e-12)
    assert all(at_code == 0.0 and at_star == 0.0 for group, (at_code, at_star) in shares.items()
               if group != "plate parasitics")


def test_gain_moves_the_code_but_not_the_peak_at_gain_star(tmp_path):
    print("G 2 % lower at every code: the map picks a higher code, and G* does not move")
    reference = model.load_corner(TYPICAL)

    def edit(data):
        data["gain_by_code"] = [0.98 * gain for gain in data["gain_by_code"]]

    steps = peak_split.split(reference, changed(tmp_path, edit), order=tuple(reversed(peak_split.GROUPS)))
    before, after = steps[0][1], steps[-1][1]
    print(f"  code {before.code} to {after.code}, peak at G* {before.peak_star_db:+.4f} to {after.peak_star_db:+.4f} dB")
    assert after.code > before.code
    assert after.gain_star == pytest.approx(before.gain_star, rel=1e-9)
    assert peak_split.shares(steps)["G"][1] == pytest.approx(0.0, abs=1e-9)
    assert peak_split.shares(steps)["G"][0] == pytest.approx(after.peak_db - before.peak_db, abs=1e-12)


def test_order_must_name_every_group():
    print("an order that leaves a group out is refused")
    reference = model.load_corner(TYPICAL)
    with pytest.raises(ValueError):
        peak_split.split(reference, reference, order=("G", "drawn arrays"))


def test_missing_or_garbled_corner_file_fails(tmp_path, capsys):
    print("a missing and a garbled corner file each stop the script with a non-zero exit")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "slow", "vdd":')
    assert peak_split.main([str(TYPICAL), str(tmp_path / "absent.json")]) == 1
    assert peak_split.main([str(garbled), str(TYPICAL)]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "absent.json" in error and "garbled.json" in error
