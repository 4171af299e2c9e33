# Mismatch table tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch

CASE = ROOT / "tests" / "cases" / "mismatch"


def run_folder(tmp_path):
    """A copy of the case run folder that a test may damage"""
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def table(folder, tmp_path, *extra):
    output = tmp_path / "table.md"
    code = mismatch.main([str(folder), "--corners", "slow,fast", "--samples", "2",
                          "--output", str(output), *extra])
    return code, output


def rows(text):
    """Table lines keyed by corner and sample"""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 7 and cells[0] in ("slow", "fast"):
            found[cells[0], cells[1]] = cells[2:]
    return found


def test_known_table(tmp_path):
    print("two corners of two samples, one run missing three limits and one missing one")
    code, output = table(CASE, tmp_path)
    assert code == 0
    text = output.read_text()
    table_rows = rows(text)
    assert len(table_rows) == 6
    assert table_rows["slow", "nominal"] == ["563.3", "11", "1002.1", "495.4", "0.34"]
    assert table_rows["slow", "2"] == ["622.5", "15", "1021.3 (miss: centre_frequency)",
                                       "544.0 (miss: bandwidth, bandwidth_mismatch)", "-1.12 (miss: peak_gain)"]
    assert table_rows["fast", "2"] == ["455.1", "5", "998.7", "468.2 (miss: bandwidth, bandwidth_mismatch)", "0.05"]
    assert all("miss" not in cell for key in [("slow", "1"), ("fast", "nominal"), ("fast", "1")]
               for cell in table_rows[key])
    assert "2 of 6 runs miss a limit." in text


def test_sample_rows_judge_only_samples():
    print("the mismatch row judges samples, the plain row every run")
    limits = mismatch.read_limits(mismatch.LIMITS)
    assert mismatch.misses("bw_khz", 540.0, "slow", "1", limits) == ["bandwidth", "bandwidth_mismatch"]
    assert mismatch.misses("bw_khz", 540.0, "slow", "nominal", limits) == ["bandwidth"]
    assert mismatch.misses("bw_khz", 500.0, "fast", "3", limits) == []
    assert mismatch.misses("bw_untrimmed_khz", 900.0, "slow", "1", limits) == []


def test_missing_sample_fails(tmp_path):
    print("sample 2 at fast absent")
    folder = run_folder(tmp_path)
    shutil.rmtree(folder / "spec" / "trim" / "fast_sample_2")
    code, output = table(folder, tmp_path)
    assert code == 1
    assert not output.exists()


def test_missing_run_folder_fails(tmp_path):
    print("no run folder")
    code, output = table(tmp_path / "absent", tmp_path)
    assert code == 1
    assert not output.exists()


def test_missing_limits_fails(tmp_path):
    print("no limits file")
    code, _ = table(CASE, tmp_path, "--limits", str(tmp_path / "absent.toml"))
    assert code == 1


def test_garbled_limits_fail(tmp_path):
    print("limits file that is not TOML")
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = centre_frequency\n")
    code, _ = table(CASE, tmp_path, "--limits", str(limits))
    assert code == 1


@pytest.mark.parametrize("value", ["5O3.2", "nan", "", "503.2 kHz"])
def test_garbled_figure_fails(tmp_path, value):
    print(f"bandwidth printed as '{value}'")
    folder = run_folder(tmp_path)
    log = folder / "spec" / "trim" / "slow_sample_1" / "command.log"
    log.write_text(log.read_text().replace("bw_khz = 503.2248", f"bw_khz = {value}"))
    code, output = table(folder, tmp_path)
    assert code == 1
    assert not output.exists()


def test_fractional_code_fails(tmp_path):
    print("code printed as 11.5")
    folder = run_folder(tmp_path)
    log = folder / "spec" / "trim" / "slow" / "command.log"
    log.write_text(log.read_text().replace("code = 11", "code = 11.5"))
    assert table(folder, tmp_path)[0] == 1


def test_sample_without_figure_fails(tmp_path):
    print("sample 1 at slow without its peak gain")
    folder = run_folder(tmp_path)
    log = folder / "spec" / "trim" / "slow_sample_1" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("peak_gain_db")))
    assert table(folder, tmp_path)[0] == 1


def test_failed_run_fails_from_the_command_line(tmp_path):
    print("a sample whose bench failed: non-zero exit, no table")
    folder = run_folder(tmp_path)
    (folder / "spec" / "trim" / "fast_sample_1" / "command.log").write_text(
        "trim: ngspice reported 'Timestep too small' at code 8\n")
    output = tmp_path / "table.md"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "mismatch.py"), str(folder),
                             "--corners", "slow,fast", "--samples", "2", "--output", str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no figure" in result.stderr
    assert not output.exists()


def test_default_corners_need_every_corner(tmp_path):
    print("no --corners: the four extreme corners, of which the case holds only slow and fast")
    output = tmp_path / "table.md"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "mismatch.py"), str(CASE), "--samples", "2",
                             "--output", str(output)], capture_output=True, text=True)
    print(result.stdout.strip())
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "reading 4 corners of 2 samples" in result.stdout
    assert "trim/slow_hot/command.log is missing" in result.stderr
    assert not output.exists()
