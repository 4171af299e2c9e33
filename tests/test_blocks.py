"""Tests of how the block simulations read the extracted filter"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks

CASE = ROOT / "tests" / "cases" / "model" / "extracted_filter.spice"
SCHEMATIC = ROOT / "tests" / "cases" / "model" / "filter_schematic.spice"


def elements():
    return {element.name: element for element in blocks.biquad_elements(CASE, SCHEMATIC)}


def test_switch_devices_join_their_schematic_instances():
    found = elements()
    owners = sorted(element.owner for element in found.values() if element.rest[0].startswith("sg13_lv"))
    print(owners)
    assert owners == ["XS1P", "XS1P", "XS2P", "XS2P"]


def test_clock_generator_devices_stay_out():
    assert not any(element.nodes[0] == "XCLK_D1" for element in elements().values())


def test_capacitor_units_keep_their_plates():
    units = [element for element in elements().values() if element.rest[0] == "cap_cmim"]
    assert sorted(tuple(unit.nodes) for unit in units) == [("R1P", "VSS"), ("XP", "VSS"), ("XP", "YP")]
    assert [unit.owner for unit in units if unit.nodes == ["R1P", "VSS"]] == ["XCR1P"]


def test_wiring_keeps_the_filter_level_and_drops_the_cores_own():
    wiring = blocks.wiring_ff(blocks.biquad_elements(CASE, SCHEMATIC))
    print(wiring)
    # the core's own 2 fF from its input to VSS is already in the amplifier's two-port
    assert wiring["VSS-YP"] == pytest.approx(3.0)
    assert wiring["P2-XP"] == pytest.approx(0.3)
    assert wiring["P1-VSS"] == pytest.approx(12.0)
    assert not any("XCORE" in pair for pair in wiring)


def test_switch_on_no_schematic_pair_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("X3 R1P P2 XP", "X3 R1P P2 YP"))
    with pytest.raises(blocks.BlockError, match="joins no pair"):
        blocks.biquad_elements(broken, SCHEMATIC)


def test_switch_missing_from_the_extraction_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("X1 INP P1 R1P", "X1 INP CLK R1P").replace("X2 R1P P1B INP", "X2 R1P CLK INP"))
    with pytest.raises(blocks.BlockError, match="no devices found for the switches XS1P"):
        blocks.biquad_elements(broken, SCHEMATIC)


def test_netlist_without_the_filter_fails(tmp_path):
    other = tmp_path / "core_only.spice"
    other.write_text(CASE.read_text().split(".subckt biquad")[0])
    with pytest.raises(blocks.BlockError, match="no biquad subcircuit"):
        blocks.biquad_elements(other, SCHEMATIC)


def test_benches_import_the_models_trim_map():
    # scripts/ holds the map's generator under the same name, and the block
    # script must not put it ahead of the model's map for the benches
    import subprocess
    for bench in ("trim", "model", "agreement", "margin"):
        result = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, 'benches'); import {bench}, trim_map; "
                                 "print(trim_map.__file__); trim_map.code_for"],
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, f"{bench}: {result.stderr}"
        assert result.stdout.strip().endswith("model/trim_map.py"), result.stdout
