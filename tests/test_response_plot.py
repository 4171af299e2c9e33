# Response plot tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import response_plot as plot
import test_response_post as synthetic

DEFAULT = plot.trim_map.DEFAULT_CODE
OTHER = (DEFAULT + 1) % 16
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def bench_folder(tmp_path, code, runs=("untrimmed", "trimmed")):
    """A trim bench folder at one corner with its log and synthetic responses"""
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "command.log").write_text(f"trim: code {code}\nbw_untrimmed_khz = 512.0000\ncode = {code}\n"
                                        "bw_khz = 500.0000\n")
    for run in runs:
        (folder / run).mkdir()
        synthetic.record(folder / run / "response.dat")
    return folder


def test_gain_of_the_reference_band_pass(tmp_path):
    print("gain of the prewarped band-pass at its centre and both rejection points")
    path = synthetic.record(tmp_path / "response.dat")
    frequencies = np.array([250e3, 1e6, 4e6])
    gain, figures = plot.gain_db(path, frequencies)
    expected = 20 * np.log10(synthetic.exact_response(synthetic.bandpass(), frequencies))
    print(f"  {np.round(gain, 3)} dB against {np.round(expected, 3)} dB, f0 {figures['f0_khz']:.1f} kHz")
    assert gain == pytest.approx(expected, abs=0.1)
    assert gain[1] == pytest.approx(0.0, abs=0.1)
    assert gain[0] < -6 and gain[2] < -6


def test_gain_follows_a_doubled_output(tmp_path):
    print("twice the output reads 6 dB more at the centre")
    path = synthetic.record(tmp_path / "response.dat", gain=2.0)
    gain, _ = plot.gain_db(path, np.array([1e6]))
    assert gain[0] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_trimmed_run_is_plotted_when_the_code_moved(tmp_path):
    print(f"code {OTHER} against the default {DEFAULT}: the trimmed run")
    folder = bench_folder(tmp_path, OTHER)
    path, code, trimmed = plot.chosen_run(folder)
    assert (path, code, trimmed) == (folder / "trimmed" / "response.dat", OTHER, True)


def test_untrimmed_run_is_plotted_when_the_code_stayed(tmp_path):
    print(f"the default code {DEFAULT} stands: the untrimmed run")
    folder = bench_folder(tmp_path, DEFAULT, runs=("untrimmed",))
    path, code, trimmed = plot.chosen_run(folder)
    assert (path, code, trimmed) == (folder / "untrimmed" / "response.dat", DEFAULT, False)


def test_plot_is_written(tmp_path, capsys):
    print("a whole run writes a PNG and names it")
    folder = bench_folder(tmp_path, OTHER)
    output = tmp_path / "plots" / "response_tt.png"
    assert plot.main([str(folder), str(output)]) == 0
    assert output.read_bytes()[:8] == PNG_SIGNATURE
    assert str(output) in capsys.readouterr().out


def test_missing_response_file_fails(tmp_path, capsys):
    print("the code moved but the trimmed run left no file")
    folder = bench_folder(tmp_path, OTHER, runs=("untrimmed",))
    output = tmp_path / "response_tt.png"
    assert plot.main([str(folder), str(output)]) == 1
    assert "trimmed/response.dat" in capsys.readouterr().err
    assert not output.exists()


def test_missing_log_fails(tmp_path, capsys):
    print("a folder without the bench's log")
    output = tmp_path / "response_tt.png"
    assert plot.main([str(tmp_path), str(output)]) == 1
    assert "command.log" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("log", ["bw_khz = 500.0\n", "code = 4\ncode = 5\n", "code = 4.5\n", "code = 16\n"])
def test_log_without_one_trim_code_fails(tmp_path, log):
    print(f"log {log.strip()!r} gives no single trim code")
    (tmp_path / "command.log").write_text(log)
    with pytest.raises(plot.PlotError):
        plot.chosen_run(tmp_path)


def test_garbled_response_fails(tmp_path, capsys):
    print("a response file with an unparsed line")
    folder = bench_folder(tmp_path, OTHER)
    path = folder / "trimmed" / "response.dat"
    lines = path.read_text().splitlines()
    lines[40] = "garbled"
    path.write_text("\n".join(lines) + "\n")
    assert plot.main([str(folder), str(tmp_path / "response_tt.png")]) == 1
    assert "1 fields where the header has 4" in capsys.readouterr().err
