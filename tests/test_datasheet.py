# Datasheet generator tests

import datetime
import json
import math
import os
import shutil
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet

CASE = ROOT / "tests" / "cases" / "datasheet"
PERIOD = 10e-9
IMPULSE_AT = 120
SAMPLES = 640
REPORT_TIME = 1767355200


# fake model: a resonator whose centre and bandwidth move with the code

def resonator(f0, bw):
    """Numerator and denominator of a digital band-pass of unit peak gain at f0"""
    radius = math.exp(-math.pi * bw * PERIOD)
    angle = 2 * math.pi * math.sqrt(f0 ** 2 - (bw / 2) ** 2) * PERIOD
    gain = (1 - radius ** 2) / 2
    return (gain, 0.0, -gain), (1.0, -2 * radius * math.cos(angle), radius ** 2)


def model_centre(corner, code):
    return 1e6 * (1 + 0.001 * code), 500e3 * corner.vdd / 1.2 * (1 - 0.02 * (code - 4))


def fake_model():
    model = types.ModuleType("filter")

    def load_corner(path):
        data = json.loads(Path(path).read_text())
        return types.SimpleNamespace(**data)

    def response(corner, code, freqs):
        (b0, b1, b2), (_, a1, a2) = resonator(*model_centre(corner, code))
        z = np.exp(-2j * np.pi * np.asarray(freqs) * PERIOD)
        return (b0 + b1 * z + b2 * z * z) / (1 + a1 * z + a2 * z * z)

    def figures(corner, code):
        f0, bw = model_centre(corner, code)
        return types.SimpleNamespace(f0=f0, bw=bw, peak_db=-0.01 * code)

    model.load_corner, model.response, model.figures = load_corner, response, figures
    return model


# synthetic run folder

def impulse_response(f0, bw, count):
    (b0, _, b2), (_, a1, a2) = resonator(f0, bw)
    x = np.zeros(count)
    x[0] = 1.0
    y = np.zeros(count)
    for n in range(count):
        y[n] = b0 * x[n] + (b2 * x[n - 2] if n >= 2 else 0) \
            - (a1 * y[n - 1] if n >= 1 else 0) - (a2 * y[n - 2] if n >= 2 else 0)
    return y


def write_response(path, f0, bw):
    """A wrdata record whose output, read at the end of phase 1, is a resonator's impulse response"""
    h = impulse_response(f0, bw, SAMPLES - IMPULSE_AT)
    lines = ["time vout vin p1"]
    for n in range(SAMPLES):
        vin = 0.25 + (0.01 if n == IMPULSE_AT else 0.0)
        vout = 0.8 + (0.01 * h[n - IMPULSE_AT] if n >= IMPULSE_AT else 0.0)
        for fraction, p1 in ((0.0, 0.0), (0.02, 0.0), (0.03, 1.2), (0.475, 1.2), (0.485, 0.0)):
            lines.append(f"{(n + fraction) * PERIOD:.12e} {vout:.12e} {vin:.12e} {p1:.12e}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


RESPONSES = {"tt": ("untrimmed", 1.0e6, 500e3), "slow": ("trimmed", 0.99e6, 520e3), "fast": ("trimmed", 1.01e6, 480e3),
             "slow_hot": ("trimmed", 1.0030728e6, 517.3714e3), "fast_low": ("trimmed", 1.006769e6, 506.3427e3)}
CORNERS = ["tt", "slow", "fast", "slow_hot", "fast_low"]
MARGIN_ROW = "G that trims the model to 500 kHz above G at code 0, mean less three sigma over mismatch"


@pytest.fixture
def case(tmp_path, monkeypatch):
    """A copy of the case, with the responses written, and the fake model in place"""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)

    # point the includes at the copy, so that a test may change the corners and rows
    for name in ("biquad", "core"):
        config = folder / f"{name}.toml"
        config.write_text(config.read_text().replace(f'"tests/cases/datasheet/{name}.limits.toml"',
                                                     f'"{folder / name}.limits.toml"'))
    for corner, (part, f0, bw) in RESPONSES.items():
        write_response(folder / "run" / "biquad" / "spec" / "trim" / corner / part / "response.dat", f0, bw)
    for run in ("biquad", "core"):
        os.utime(folder / "run" / run / "report.json", (REPORT_TIME, REPORT_TIME))
    (folder / "core_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    (folder / "biquad_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    monkeypatch.setitem(sys.modules, "filter", fake_model())
    return folder


def arguments(folder, *extra):
    return ["--run", str(folder / "run" / "biquad"), "--core-run", str(folder / "run" / "core"),
            "--config", str(folder / "biquad.toml"), "--core-config", str(folder / "core.toml"),
            "--pending", str(folder / "pending"), "--mismatch", str(folder / "mismatch.md"),
            "--crossings", str(folder / "notes.md"), "--readme", str(folder / "readme.md"),
            "--core-size", "141.06x127.645", "--layout-picture", str(folder / "core_layout.png"),
            "--filter-size", "215.0x331.4", "--filter-picture", str(folder / "biquad_layout.png"),
            "--output", str(folder / "doc" / "datasheet.md"), *extra]


@pytest.fixture
def drawn(monkeypatch):
    """Record what would be drawn, so that the Markdown tests need no matplotlib"""
    record = {}
    monkeypatch.setattr(datasheet, "draw", lambda plots, data: record.update(plots=plots, data=data))
    monkeypatch.setattr(datasheet, "pyplot", lambda: None)
    return record


def generate(folder, *extra):
    code = datasheet.main(arguments(folder, *extra))
    output = folder / "doc" / "datasheet.md"
    return code, output.read_text() if output.exists() else None


def edit(path, old, new):
    """Replace the first place of a text that must be in the file"""
    text = path.read_text()
    assert old in text, f"{path} does not hold {old!r}"
    path.write_text(text.replace(old, new, 1))


def corner_block(name, process, vdd, temp):
    return f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n\n'


def table_row(text, first, heading="## Specification"):
    """Cells of the first table line under a heading whose first cell is first"""
    for line in text.split(f"\n{heading}\n", 1)[1].splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            return cells
    raise AssertionError(f"no table line starts with {first}")


# whole datasheet

def test_known_datasheet(case, drawn):
    print("case run: five corners, two samples at tt, one open row")
    code, text = generate(case)
    assert code == 0
    assert text.splitlines()[0].startswith("<!-- Generated by scripts/datasheet.py")
    date = datetime.date.fromtimestamp(REPORT_TIME).isoformat()
    assert f"`signoff run {case / 'biquad.toml'}` of {date}, verdict SIGNOFF OPEN" in text
    assert "verdict SIGNOFF PASS" in text

    print("specification rows: values at their own corners, in the order of the configuration")
    assert table_row(text, "-3 dB bandwidth after trim") == [
        "-3 dB bandwidth after trim", "470 to 530", "kHz", "501.2", "509.7", "493.4", "517.37", "506.34",
        "extracted core", "met"]
    assert table_row(text, "Supply power of the whole filter, clock generator included")[3:9] == [
        "1.335", "not judged", "not judged", "not judged", "not judged", "extracted core"]
    assert table_row(text, "-3 dB bandwidth after trim, each mismatch sample at the typical corner")[3:5] == [
        "499.8 to 512.3 (2 samples)", "not judged"]
    assert table_row(text, "Spread of the untrimmed bandwidth over mismatch, sigma over mean, reported")[2:4] == [
        "%", "14.7"]
    assert table_row(text, "Non-overlap gap between the phases, the smaller of the two")[3:10] == [
        "212.4", "301.5", "168.2", "362.59", "250.39", "schematic", "met"]
    assert table_row(text, "Third harmonic at 1 MHz and 200 mV pp differential input (model)")[3:10] == [
        "-62.1", "-58.4", "-64", "-76.826", "-103.28", "model", "met, stretch"]
    assert table_row(text, "G that trims the model to 500 kHz above G at code 0, without mismatch")[3:10] == [
        "2.4471", "3.4269", "2.4066", "5.241", "4.6233", "extracted core", "met"]
    core_row = "Amplifier incremental gain deviation over +-200 mV differential input, on the extracted core " \
               "(core sign-off)"
    assert table_row(text, core_row)[3:10] == [
        "0.87", "1.46", "0.82", "not judged", "not judged", "extracted core", "met"]
    assert "- Supply power of the whole filter, clock generator included: the specification states power" in text

    print("trim, model, mismatch, crossings, power and area")
    assert table_row(text, "slow", "## Frequency response") == [
        "slow", "6", "998.9", "1006.0", "509.7", "432.0", "0.64", "-0.06"]
    assert table_row(text, "fast", "## Frequency response")[:4] == ["fast", "3", "1002.7", "1003.0"]
    assert table_row(text, "slow_hot", "## Frequency response") == [
        "slow_hot", "9", "1003.1", "1009.0", "517.4", "405.0", "-0.00", "-0.09"]
    assert table_row(text, "fast", "## Trim") == ["fast", "470.1", "3", "493.4"]
    assert table_row(text, "fast_low", "## Trim") == ["fast_low", "597.1", "8", "506.3"]
    assert "| tt | 2 | 455.0 to 560.2 | 2 to 7 | 499.8 to 512.3 | -0.12 to 0.21 | none |" in text
    assert "| slow | 2 | 513.6 to 532.4 | 5 | 492.2 to 508.8 | 0.82 to 1.39 | sample 2: peak_gain | recorded run |" \
        in text
    assert "Those at slow and fast are from a run outside CI" in text
    assert "Copied from a case table of 2026-01-02 (run K), 2 samples a corner." in text
    assert "Its run on 2026-01-03 on the case core gave the figures below." in text
    assert "| ff, 1.08 V, 85 C | 521.6 | 0.132 (missed) |" in text
    assert "| slow | 926 |" in text
    assert "| slow_hot | 991 |" in text
    assert "141.1 um by 127.6 um, 18,006 um2 (given on the command line of the generator)" in text
    assert "| crossing_case | a crossing misses settling at 0.132 % (limit 0.1 %) |" in text
    assert "![Core layout](../core_layout.png)" in text
    assert "![Filter layout](../biquad_layout.png)" in text
    assert "```\n  INP --o/o-- X --[ amplifier ]-- OUTP\n```" in text
    assert "| CLK | input | 100 MHz clock |" in text


def test_response_data(case, drawn):
    print("responses: the transistor record peaks where its resonator does, and the model is at the run's code")
    assert generate(case)[0] == 0
    response = drawn["data"]["response"]
    assert list(response) == CORNERS
    for corner, (code, measured, modelled) in response.items():
        _, f0, _ = RESPONSES[corner]
        peak = datasheet.FREQUENCIES[np.argmax(measured)]
        print(f"{corner}: code {code}, transistor peak at {peak / 1e3:.0f} kHz, {np.max(measured):.2f} dB")
        assert abs(peak / f0 - 1) < 0.015
        assert abs(np.max(measured)) < 0.05
        assert abs(datasheet.FREQUENCIES[np.argmax(modelled)] / (1e6 * (1 + 0.001 * code)) - 1) < 0.015
    assert [response[corner][0] for corner in CORNERS] == [4, 6, 3, 9, 8]

    print("gain and mismatch plots: G of each corner file, samples without the nominal runs")
    gains, chosen = drawn["data"]["gain"]["slow"]
    assert chosen == 6 and gains[0] == pytest.approx(1.26) and len(gains) == 16
    assert drawn["data"]["window"] == (470.0, 530.0)
    assert list(drawn["data"]["mismatch"]) == ["tt", "slow", "fast"]
    label, samples = drawn["data"]["mismatch"]["fast"]
    assert [figures["bw_khz"] for figures in samples] == [513.7, 494.8]
    assert [figures["bw_untrimmed_khz"] for figures in drawn["data"]["mismatch"]["tt"][1]] == [455.0, 560.2]


# open rows

def test_open_row_shows_open(case, drawn):
    print("model_bandwidth has no value and is open in the pending list")
    code, text = generate(case)
    assert code == 0
    row = table_row(text, "Model bandwidth against the transistor impulse response, default trim code")
    assert row[3:10] == ["not measured", "not judged", "not judged", "not judged", "not judged",
                         "model against the extracted filter", "open"]
    assert "the agreement bench is not built yet, so the row has no bench (case reason 7.7 %)." in text


def test_open_row_with_a_value_stays_open(case, drawn):
    print("a measured row that the pending list holds open shows its value and open")
    pending = case / "pending"
    pending.write_text(pending.read_text() + "biquad:spec:hd3  HD3 is -48.0 dBc at slow in the case\n")
    code, text = generate(case)
    assert code == 0
    assert table_row(text, "Third harmonic at 1 MHz and 200 mV pp differential input (model)")[3:10] == [
        "-62.1", "-58.4", "-64", "-76.826", "-103.28", "model", "open"]
    assert "HD3 is -48.0 dBc at slow in the case." in text


def test_row_without_value_or_pending_fails(case, drawn, capsys):
    print("the same row with its pending line removed has no figure, which fails")
    pending = case / "pending"
    pending.write_text("".join(line for line in pending.read_text().splitlines(True) if "model_bandwidth" not in line))
    code, text = generate(case)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and text is None
    assert "values.csv" in error and "model_bandwidth" in error and "agreement.bw_error_pct" in error


# corners of the configuration

def test_corners_from_configuration(case, drawn):
    print("columns and plots: the corners of the configuration, in its order")
    code, text = generate(case)
    assert code == 0
    assert table_row(text, "Row")[3:8] == CORNERS
    assert table_row(text, "slow_hot", "## Operating conditions") == [
        "slow_hot", "ss", "1.08 V", "85 C", "worst case", "vcm = 0.25 V"]
    assert table_row(text, "Figure", "## Noise and distortion")[2:7] == CORNERS
    assert "![Trimmed response at tt, slow, fast, slow_hot and fast_low against the model]" in text
    assert list(drawn["data"]["colours"]) == CORNERS
    assert len(set(drawn["data"]["colours"].values())) == 5

    print("slow_hot and fast_low swapped in the configuration: the columns follow")
    limits = case / "biquad.limits.toml"
    text = limits.read_text()
    slow_hot = text[text.index('[[corner]]\nname = "slow_hot"'):text.index('[[corner]]\nname = "fast_low"')]
    limits.write_text(text.replace(slow_hot, "").replace("[[spec]]", slow_hot + "[[spec]]", 1))
    code, text = generate(case)
    assert code == 0
    assert table_row(text, "Row")[3:8] == ["tt", "slow", "fast", "fast_low", "slow_hot"]
    assert table_row(text, "-3 dB bandwidth after trim")[6:8] == ["506.34", "517.37"]
    assert list(drawn["data"]["response"]) == ["tt", "slow", "fast", "fast_low", "slow_hot"]


def test_sixth_corner_fails(case, drawn, capsys):
    print("a sixth corner, for which the plots have no colour")
    edit(case / "biquad.limits.toml", "[[spec]]", corner_block("cold", "tt", 1.2, -40) + "[[spec]]")
    code, text = generate(case)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and text is None
    assert "has 6 corners, and the plots have colours for 5" in error


def test_core_corner_outside_the_filter_fails(case, drawn, capsys):
    print("the core judged at a corner that the filter's configuration lacks")
    edit(case / "core.limits.toml", "[[spec]]", corner_block("cold", "tt", 1.2, -40) + "[[spec]]")
    code, text = generate(case)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and text is None
    assert "row gain_linearity is judged at cold" in error


# rows with a statistic

def test_statistic_row_shows_its_statistic(case, drawn):
    print("trim_margin_down: mean less three sigma of 16 samples at tt, fast and slow_hot")
    code, text = generate(case)
    assert code == 0
    assert table_row(text, MARGIN_ROW)[1:10] == [
        "at least 0", "%", "-0.0539 (mean - 3 sigma of 16 samples)", "not judged",
        "0.2691 (mean - 3 sigma of 16 samples)", "2.9645 (mean - 3 sigma of 16 samples)", "not judged",
        "extracted core", "missed"]
    assert f"- {MARGIN_ROW}: the nominal reach of the trim is smallest at these corners" in text

    print("the same row held to a max: mean plus three sigma")
    edit(case / "biquad.toml", 'min = 0.0\nunit = "%"\nsamples = 16', 'max = 10.0\nunit = "%"\nsamples = 16')
    code, text = generate(case)
    assert code == 0
    assert table_row(text, MARGIN_ROW)[3:8] == [
        "5.0165 (mean + 3 sigma of 16 samples)", "not judged", "4.6717 (mean + 3 sigma of 16 samples)",
        "7.4285 (mean + 3 sigma of 16 samples)", "not judged"]


@pytest.mark.parametrize("damage, named", [
    (lambda folder: edit(folder / "run/biquad/spec/values.csv",
                         'trim_margin_down,"fast, 3sigma of 16 samples",4.6717044446172125,%,schematic\n', ""),
     "row trim_margin_down at fast has the values at 'fast, 3sigma of 16 samples', and its 3sigma gives 2"),
    (lambda folder: edit(folder / "biquad.toml", "samples = 16", "samples = 8"),
     "its 3sigma gives 2 at 'tt, 3sigma of 8 samples'"),
    (lambda folder: edit(folder / "biquad.toml", 'statistic = "3sigma"', 'statistic = "6sigma"'),
     "row trim_margin_down has the statistic '6sigma', not one of"),
    (lambda folder: edit(folder / "run/biquad/spec/values.csv", '"slow_hot, 3sigma of 16 samples",2.9644617987140096',
                         '"slow_hot, 3sigma of 16 samples",2.96446 17987'),
     "row trim_margin_down at slow_hot, 3sigma of 16 samples is '2.96446 17987', not a number"),
], ids=["one value", "sample count", "statistic", "garbled value"])
def test_damaged_statistic_row_fails(case, drawn, capsys, damage, named):
    print(f"damaged statistic row, expecting: {named}")
    damage(case)
    code, text = generate(case)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and text is None
    assert named in error


# recorded mismatch samples

def test_recorded_corners_follow_the_table(case, drawn):
    print("a recorded table at slow and slow_hot: the section and the plot follow its corners")
    mismatch = case / "mismatch.md"
    mismatch.write_text(mismatch.read_text().replace("| fast |", "| slow_hot |"))
    code, text = generate(case)
    assert code == 0
    assert "Those at slow and slow_hot are from a run outside CI" in text
    assert table_row(text, "slow_hot", "## Mismatch")[1] == "2"
    assert list(drawn["data"]["mismatch"]) == ["tt", "slow", "slow_hot"]


@pytest.mark.parametrize("corner, named", [
    ("cold", "mismatch.md: the corner cold is no [[corner]] of"),
    ("tt", "mismatch.md holds samples at tt, whose samples come from the sign-off run"),
])
def test_recorded_corner_outside_fails(case, drawn, capsys, corner, named):
    print(f"a recorded table with samples at {corner}")
    mismatch = case / "mismatch.md"
    mismatch.write_text(mismatch.read_text().replace("| fast |", f"| {corner} |"))
    code, text = generate(case)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and text is None
    assert named in error


# missing and garbled inputs

def test_missing_values_fails(case, drawn, capsys):
    print("values.csv of the filter run absent")
    (case / "run" / "biquad" / "spec" / "values.csv").unlink()
    code, text = generate(case)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and text is None
    assert str(case / "run" / "biquad" / "spec" / "values.csv") in error


def test_garbled_value_fails(case, drawn, capsys):
    print("a value of values.csv is not a number")
    values = case / "run" / "biquad" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("bandwidth,slow,509.7", "bandwidth,slow,509.7.1"))
    code, text = generate(case)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and text is None
    assert str(values) in error and "row bandwidth at slow" in error and "509.7.1" in error


def test_missing_corner_value_fails(case, drawn, capsys):
    print("the bandwidth at slow_hot absent from values.csv")
    edit(case / "run" / "biquad" / "spec" / "values.csv", "bandwidth,slow_hot,517.3714,kHz,schematic\n", "")
    code, _ = generate(case)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and "no value of row bandwidth (trim.bw_khz) at slow_hot" in error


@pytest.mark.parametrize("damage, named", [
    (lambda folder: (folder / "run/biquad/spec/trim/slow/command.log").write_text("code = 6\n"),
     "run/biquad/spec/trim/slow/command.log: no figure bw_untrimmed_khz"),
    (lambda folder: (folder / "run/biquad/spec/trim/slow/trimmed/response.dat").unlink(),
     "run/biquad/spec/trim/slow/trimmed/response.dat is missing"),
    (lambda folder: (folder / "run/biquad/spec/model/fast/corner.json").unlink(),
     "run/biquad/spec/model/fast/corner.json is missing"),
    (lambda folder: shutil.rmtree(folder / "run/biquad/spec/trim/tt_sample_2"),
     "run/biquad/spec/trim/tt_sample_2/command.log is missing"),
    (lambda folder: (folder / "run/biquad/spec/linearity/fast/run.log").write_text("supply_ua = nan\n"),
     "run/biquad/spec/linearity/fast/run.log: supply_ua is 'nan', not a finite number"),
    (lambda folder: (folder / "run/core/report.json").unlink(), "run/core/report.json is missing"),
    (lambda folder: (folder / "mismatch.md").write_text(
        (folder / "mismatch.md").read_text().replace("| 492.2 |", "| 49 2.2 |")),
     "mismatch.md: Trimmed bandwidth (kHz) of slow sample 2 is '49 2.2'"),
    (lambda folder: (folder / "notes.md").write_text(
        (folder / "notes.md").read_text().replace("## Crossings of the ranges", "## Crossings")),
     "notes.md: no section 'Crossings of the ranges'"),
    (lambda folder: (folder / "notes.md").write_text(
        (folder / "notes.md").read_text().replace("| 516.0 |", "| n/a |")),
     "notes.md: Trimmed bandwidth (kHz) at ss, 1.08 V, 85 C is 'n/a'"),
], ids=["trim figure", "response", "corner file", "tt sample", "supply current", "core report", "mismatch cell",
        "crossings section", "crossings cell"])
def test_damaged_input_fails(case, drawn, capsys, damage, named):
    print(f"damaged input, expecting: {named}")
    damage(case)
    code, text = generate(case)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and text is None
    assert named in error


def test_missing_model_fails(case, drawn, capsys, monkeypatch):
    print("no model module")
    monkeypatch.setitem(sys.modules, "filter", None)
    code, _ = generate(case)
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and "model/filter.py" in error


def test_missing_gds_fails(case, drawn, capsys):
    print("no core size given and no GDS to read it from")
    arguments_without_size = [word for word in arguments(case) if word not in ("--core-size", "141.06x127.645")]
    code = datasheet.main(arguments_without_size + ["--gds", str(case / "absent.gds")])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and "absent.gds is missing" in error


def test_core_size_from_gds(tmp_path):
    print("a 12 um by 34 um core cell read back through KLayout")
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so the GDS cannot be read"
    gds = tmp_path / "core.gds"
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.dbu = 0.001\n"
              "top = layout.create_cell('top'); cell = layout.create_cell('core')\n"
              "cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 12000, 34000))\n"
              "top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 50000, 50000))\n"
              "layout.write(sys.argv[1])\n")
    subprocess.run([python, "-c", script, str(gds)], check=True)
    width, height, source = datasheet.core_size(gds, python, None)
    assert (width, height) == (12.0, 34.0)
    assert "read with KLayout" in source


# plots

def test_plots_are_small(case):
    print("the three plots drawn with matplotlib, each under 80 kB")
    pytest.importorskip("matplotlib", reason="make datasheet installs matplotlib into build/venv")
    assert datasheet.main(arguments(case)) == 0
    for name in datasheet.PLOTS.values():
        path = case / "doc" / name
        size = path.stat().st_size
        print(f"{name}: {size // 1024} kB")
        assert 5_000 < size < 80_000
        assert b"Generated by scripts/datasheet.py" in path.read_bytes()[:2000]
