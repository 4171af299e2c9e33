# Pilot-tone post script tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import tone_post
from response_post import MeasurementError
from test_response_post import write_wrdata

PERIOD = 10e-9
SUPPLY = 1.2


def tone_record(path, gain=1.0, phase=0.4, offset=0.0, amplitude=0.1, stop=5.2e-6,
                frequency=1e6, output_frequency=None, columns=("time", "vout", "vin", "p1")):
    """A sampled-and-held pilot at the end of each phase 1, with a square p1"""
    time = np.unique(np.concatenate([
        np.arange(0, stop, PERIOD / 20),
        (np.arange(0, stop / PERIOD) + 0.5) * PERIOD - 1e-12,
        (np.arange(0, stop / PERIOD) + 0.5) * PERIOD + 20e-12,
    ]))
    fraction = (time / PERIOD) % 1.0
    p1 = SUPPLY * np.interp(fraction, [0, 0.02, 0.03, 0.49, 0.5, 1.0], [0, 0, 1, 1, 0, 0])

    # hold each value from the end of one phase 1 to the next
    held = (np.floor(time / PERIOD - 0.5) + 0.5) * PERIOD
    vin = amplitude * np.sin(2 * math.pi * frequency * time)
    vout = offset + gain * amplitude * np.sin(2 * math.pi * (output_frequency or frequency) * held - phase)
    values = {"time": time, "vout": vout, "vin": vin, "p1": p1}
    write_wrdata(path, {name: values[name] for name in columns})
    return path


def run(path):
    record = tone_post.read_wrdata(path)
    return tone_post.analyse(record["time"], record["vout"], record["vin"], record["p1"])


def test_unity_gain(tmp_path):
    print("pilot at 0 dB")
    figures = run(tone_record(tmp_path / "tone.dat"))
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["input_mv"] == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("gain", [0.5, 2.0, 0.89])
def test_known_gain(tmp_path, gain):
    print(f"pilot at {20 * math.log10(gain):.2f} dB")
    figures = run(tone_record(tmp_path / "tone.dat", gain=gain))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.02)


def test_offset_does_not_enter(tmp_path):
    print("output offset of 20 mV")
    figures = run(tone_record(tmp_path / "tone.dat", gain=0.7, offset=0.02))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.7), abs=0.02)


def test_other_frequency_is_not_the_pilot(tmp_path):
    print("an output at 4 MHz carries almost nothing at 1 MHz")
    figures = run(tone_record(tmp_path / "tone.dat", output_frequency=4e6))
    assert figures["gain_db"] < -20


def test_short_record_fails(tmp_path):
    print("record ending before the window closes")
    with pytest.raises(MeasurementError):
        run(tone_record(tmp_path / "tone.dat", stop=4.0e-6))


def test_missing_column_fails(tmp_path):
    print("no p1 column")
    with pytest.raises(MeasurementError):
        run(tone_record(tmp_path / "tone.dat", columns=("time", "vout", "vin")))


def test_missing_file_fails_from_the_command_line(tmp_path):
    print("missing file: non-zero exit, no figure")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tone_post.py"),
                             str(tmp_path / "absent.dat")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout
