"""Tests of the finger merge of the extracted core"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers

CASE = ROOT / "tests" / "cases" / "merge" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if re.match(r"X\d+ ", line):
            fields = line.split()
            found[fields[0]] = (fields[1:6], dict(re.findall(r"(\w+)=(\S+)", line)))
    return found


def test_parallel_fingers_add_up():
    text, count = merge_fingers.merge(CASE.read_text())
    print(text)
    merged = devices(text)
    assert count == 4
    nets, params = merged["X0"]
    assert nets == ["A", "G", "VDD", "VDD", "sg13_lv_pmos"]
    assert params["w"] == "10u" and params["ng"] == "2"
    # X1 is drawn with drain and source the other way round, so its junctions swap
    assert params["ad"] == "5p" and params["as"] == "5p"
    assert params["pd"] == "13u" and params["ps"] == "13u"


def test_other_nets_or_lengths_stay_apart():
    text, _ = merge_fingers.merge(CASE.read_text())
    merged = devices(text)
    assert merged["X2"][1]["w"] == "5u"
    assert merged["X3"][1]["l"] == "1u"
    assert merged["X4"][1]["ng"] == "1"


def test_capacitors_and_subckt_lines_stay():
    text, _ = merge_fingers.merge(CASE.read_text())
    assert "C0 A VSS 1.5f" in text
    assert text.index(".subckt pair") < text.index("X0 ") < text.index(".ends")


def test_device_without_width_fails():
    broken = CASE.read_text().replace("w=2u ", "")
    with pytest.raises(merge_fingers.NetlistError, match="X4 has no w"):
        merge_fingers.merge(broken)


def test_garbled_number_fails():
    broken = CASE.read_text().replace("ad=3p", "ad=three")
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.merge(broken)


def test_netlist_without_devices_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt empty A\nC0 A 0 1f\n.ends\n")


def test_parallel_capacitor_units_keep_area_and_perimeter():
    units = "".join(f"X{k} XP VSS cap_cmim w=4.7u l=4.7u\n" for k in range(10, 14))
    text, count = merge_fingers.merge(CASE.read_text().replace(".ends", units + "X20 VSS XP cap_cmim w=3u l=2u\n.ends"))
    merged = [line.split() for line in text.splitlines() if "cap_cmim" in line]
    assert count == 6
    assert len(merged) == 2
    params = dict(re.findall(r"(\w+)=(\S+)", " ".join(merged[0])))
    w, l = float(params["w"][:-1]), float(params["l"][:-1])
    assert merged[0][1:3] == ["XP", "VSS"]
    assert w * l == pytest.approx(4 * 4.7 * 4.7, rel=1e-5)
    assert 2 * (w + l) == pytest.approx(4 * 4 * 4.7, rel=1e-5)
    # a unit drawn with its plates the other way round stays apart
    assert merged[1][1:3] == ["VSS", "XP"]
