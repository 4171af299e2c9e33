#!/usr/bin/env python3
"""Datasheet of the filter, from the last sign-off run and the recorded runs"""

import argparse
import csv
import datetime
import fnmatch
import importlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import design
import mismatch
import response_post

GENERATOR = "scripts/datasheet.py"
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
EXTRACTED = re.compile(r"(?m)^\* (\S+), extracted by ")
TRIM_FIGURES = ("bw_untrimmed_khz", "code", "f0_khz", "bw_khz", "peak_gain_db")
MODEL_BENCHES = {"model": "model", "agreement": "model against the extracted filter"}
FREQUENCIES = np.geomspace(100e3, 10e6, 400)
PLOTS = {"response": "datasheet_response.png", "gain": "datasheet_gain.png", "mismatch": "datasheet_mismatch.png"}
DPI = 100
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple")
PASSIVES = {"wcs": "worst case", "bcs": "best case"}
STATISTICS = {"mean": 1, "sigma": 1, "sigma/mean": 1, "3sigma": 2}


class InputError(Exception):
    pass


# numbers and files

def number(text, source, figure):
    """A finite float, or an error that names the file and the figure"""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{source}: {figure} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{source}: {figure} is '{text}', not a finite number")
    return value


def shown(value):
    """A value with at most five significant digits and four decimals, no trailing zeros"""
    if value == 0:
        return "0"
    digits = math.floor(math.log10(abs(value))) + 1
    text = f"{value:.{min(4, max(0, 5 - digits))}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if float(text) == 0 else text


def read_text(path, figure):
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise InputError(f"{path} is missing, so the datasheet lacks {figure}") from None
    except OSError as error:
        raise InputError(f"{path} cannot be read for {figure}: {error}") from None


def printed(log, names):
    """Figures printed as 'name = number' in a run log, each once"""
    found = {}
    for line in read_text(log, "the figures " + ", ".join(names)).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise InputError(f"{log}: {match[1]} is printed twice")
        found[match[1]] = number(match[2], log, match[1])
    for name in names:
        if name not in found:
            raise InputError(f"{log}: no figure {name}")
    return found


# configuration and pending list

def read_config(path):
    """Name, corners and rows of a configuration with its includes"""
    def load(file):
        try:
            return tomllib.loads(read_text(file, "the specification rows"))
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{file} cannot be read: {error}") from None

    data = load(path)
    corners, rows = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load(ROOT / name)
        corners += included.get("corner", [])
        rows += included.get("spec", [])
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise InputError(f"{path}: a row has no name or figure")
        if "statistic" in row and row["statistic"] not in STATISTICS:
            raise InputError(f"{path}: row {row['name']} has the statistic '{row['statistic']}', not one of "
                             f"{', '.join(STATISTICS)}")
    names = [corner.get("name") for corner in corners]
    if not names:
        raise InputError(f"{path} and its includes have no [[corner]], so no row has a corner to be judged at")
    if None in names or len(set(names)) != len(names):
        raise InputError(f"{path}: a [[corner]] has no name, or two have the same one")
    return {"name": data.get("name", path.stem), "path": path, "corners": corners, "rows": rows}


def corner_names(config):
    return [corner["name"] for corner in config["corners"]]


def typical_corner(config):
    """The corner of a sampled row without corners: the first typical one, as the sign-off picks it"""
    for corner in config["corners"]:
        if corner.get("process") == "tt" and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt")):
            return corner["name"]
    return config["corners"][0]["name"]


def judged_corners(row, config):
    """Corners at which the sign-off judges a row, in the order of its configuration"""
    names = corner_names(config)
    chosen = row.get("corners") or ([typical_corner(config)] if "samples" in row else names)
    unknown = [corner for corner in chosen if corner not in names]
    if unknown:
        raise InputError(f"{config['path']}: row {row['name']} names the corner {', '.join(unknown)}, "
                         "which is no [[corner]] of the configuration")
    return chosen


def find_row(config, name):
    for row in config["rows"]:
        if row["name"] == name:
            return row
    raise InputError(f"{config['path']} has no row {name}")


def read_pending(path, name):
    """Reasons of the open rows of this configuration, and the project's own open items"""
    rows, items = {}, []
    for line in read_text(path, "the open items").splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip()
        if not reason:
            raise InputError(f"{path}: {key} has no reason")
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] == "spec" and (fnmatch.fnmatch(name, parts[0])
                                                       or name.startswith(parts[0] + "-")):
            rows[parts[2] if len(parts) > 2 else "*"] = reason
        else:
            items.append((key, reason))
    return rows, items


def open_reason(pending_rows, row):
    for pattern, reason in pending_rows.items():
        if fnmatch.fnmatch(row, pattern):
            return reason
    return None


# sign-off run

def read_values(run):
    """spec/values.csv of a run, as row name to a list of (where, value)"""
    path = run / "spec" / "values.csv"
    text = read_text(path, "the figures of the specification rows")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: the header is not row,where,value,unit,netlist")
    values = {}
    for line in lines[1:]:
        if len(line) != 5:
            raise InputError(f"{path}: '{','.join(line)}' does not have five fields")
        row, where, value = line[:3]
        values.setdefault(row, []).append((where, number(value, path, f"row {row} at {where}")))
    return values


def read_statuses(run):
    """Status of each row in spec/table.md, by its description"""
    path = run / "spec" / "table.md"
    statuses = {}
    for line in read_text(path, "the status of the specification rows").splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise InputError(f"{path}: '{line}' does not have eight columns")
        statuses[cells[0]] = cells[7]
    return statuses


def run_report(run):
    """Verdict and date of a sign-off run, the date from report.json's modification time"""
    path = run / "report.json"
    try:
        report = json.loads(read_text(path, "the date and verdict of the run"))
    except json.JSONDecodeError as error:
        raise InputError(f"{path} cannot be read: {error}") from None
    if "verdict" not in report:
        raise InputError(f"{path} holds no verdict")
    date = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    return {"verdict": report["verdict"], "date": date, "folder": run}


def source_of(run, bench, opened):
    """Model, extracted core or schematic, from the cells of the bench's runs"""
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench]
    folder = run / "spec" / bench
    netlists = sorted(folder.glob("*/cells.spice"))
    if not netlists and opened:
        return "not run"
    if not netlists:
        raise InputError(f"{folder} holds no run with its cells.spice, so the source of the {bench} figures "
                         "is unknown")
    extracted = EXTRACTED.findall(netlists[0].read_text(errors="replace"))
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def statistic_cell(row, corner, found, path):
    """The figure that the sign-off judges for a row with a statistic, from its values at one corner"""
    statistic, count = row["statistic"], row.get("samples")
    expected = f"{corner}, {statistic} of {count} samples"
    if [where for where, _ in found] != [expected] * STATISTICS[statistic]:
        raise InputError(f"{path}: row {row['name']} at {corner} has the values at "
                         f"{', '.join(repr(where) for where, _ in found)}, and its {statistic} gives "
                         f"{STATISTICS[statistic]} at '{expected}'")
    values = sorted(value for _, value in found)
    if statistic == "sigma/mean":
        return f"{100 * values[0]:.1f}"
    if statistic != "3sigma":
        return f"{shown(values[0])} ({statistic} of {count} samples)"

    # show the bound that a limit judges: the mean less three sigma for a min, plus three sigma for a max
    low, high = values
    if "min" in row and "max" not in row:
        return f"{shown(low)} (mean - 3 sigma of {count} samples)"
    if "max" in row and "min" not in row:
        return f"{shown(high)} (mean + 3 sigma of {count} samples)"
    return f"{shown(low)} to {shown(high)} (mean - 3 sigma to mean + 3 sigma of {count} samples)"


def spec_row(row, values, statuses, pending_rows, run, config, columns):
    """One row of the specification table, with a cell for each corner of the filter"""
    name, about = row["name"], row.get("about", row["name"])
    reason = open_reason(pending_rows, name)
    found = values.get(name, [])
    if not found and reason is None:
        raise InputError(f"{run / 'spec' / 'values.csv'}: no value of row {name} ({row['figure']})")
    if about not in statuses and reason is None:
        raise InputError(f"{run / 'spec' / 'table.md'}: no status of row {name} ({about})")

    # place the values at their corners
    unit = "%" if row.get("statistic") == "sigma/mean" else row.get("unit", "")
    judged = judged_corners(row, config)
    outside = [corner for corner in judged if corner not in columns]
    if outside:
        raise InputError(f"{config['path']}: row {name} is judged at {', '.join(outside)}, which is no corner of "
                         "the filter's configuration, so the table has no column for it")
    cells = {}
    for corner in columns:
        placed = [(where, value) for where, value in found if re.split(r"[ ,]", where)[0] == corner]
        at = [value for _, value in placed]
        if corner not in judged:
            cells[corner] = "not judged"
        elif not at:
            cells[corner] = "not measured" if reason is not None else None
        elif "statistic" in row:
            cells[corner] = statistic_cell(row, corner, placed, run / "spec" / "values.csv")
        elif len(at) > 1:
            cells[corner] = f"{shown(min(at))} to {shown(max(at))} ({len(at)} samples)"
        else:
            cells[corner] = shown(at[0])
        if cells[corner] is None:
            raise InputError(f"{run / 'spec' / 'values.csv'}: no value of row {name} ({row['figure']}) at {corner}")
        if "samples" in row and corner in judged and reason is None and row.get("statistic") is None \
                and len(at) != row["samples"]:
            raise InputError(f"{run / 'spec' / 'values.csv'}: row {name} has {len(at)} samples at {corner}, "
                             f"{row['samples']} expected")

    # judge by the sign-off's own status
    if reason is not None:
        status = "open"
    else:
        words = statuses[about]
        status = next(word for word in ("not measured", "missed", "met", "measured", "") if words.startswith(word))
        if status in ("", "not measured"):
            raise InputError(f"{run / 'spec' / 'table.md'}: row {name} is '{words}'")
        status = "reported" if status == "measured" else status
        if row.get("stretch"):
            status += ", stretch"
    return {"name": name, "about": about, "limit": limit_text(row), "unit": unit, "cells": cells,
            "source": source_of(run, row["figure"].split(".")[0], reason is not None), "status": status,
            "reason": reason, "config": config["name"],
            "reason_corners": row.get("reason") if len(judged) < len(columns) else None}


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "none"


def trim_run(run, corner):
    """Trim bench figures at a corner and the file of the response at its code"""
    folder = run / "spec" / "trim" / corner
    figures = printed(folder / "command.log", TRIM_FIGURES)
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 15:
        raise InputError(f"{folder / 'command.log'}: code {code:g} is not a trim code")
    figures["code"] = int(code)
    part = "untrimmed" if figures["code"] == design.DEFAULT_CODE else "trimmed"
    figures["response"] = folder / part / "response.dat"
    if not figures["response"].is_file():
        raise InputError(f"{figures['response']} is missing, so the datasheet has no response at {corner}")
    return figures


def signoff_samples(run, corner, count):
    """Trim bench figures of every mismatch sample of the sign-off run, at its typical corner"""
    samples = []
    for sample in range(1, count + 1):
        log = run / "spec" / "trim" / f"{corner}_sample_{sample}" / "command.log"
        samples.append((corner, str(sample), printed(log, TRIM_FIGURES)))
    extra = run / "spec" / "trim" / f"{corner}_sample_{count + 1}"
    if extra.exists():
        raise InputError(f"{extra} exists, but the specification asks for {count} samples")
    return samples


def measured_response(path):
    """Magnitude in dB of a trim run's impulse response, sampled at the end of phase 1"""
    try:
        record = response_post.read_wrdata(path)
        instants, outputs, inputs = response_post.sample_phase1(
            record["time"], record["vout"], record["vin"], record["p1"])
        start, size = response_post.find_impulse(inputs)
    except response_post.MeasurementError as error:
        raise InputError(f"{path}: {error}") from None
    period = float(np.median(np.diff(instants)))
    before = int(round(response_post.BASELINE_S / period))
    length = int(round(response_post.RESPONSE_S / period))
    if start < before or len(outputs) - start < length:
        raise InputError(f"{path}: the record does not hold 1 us before and 5 us after the impulse")
    h = (outputs[start:start + length] - np.mean(outputs[start - before:start])) / size
    return 20 * np.log10(np.abs(response_post.frequency_response(h, period, FREQUENCIES)))


# model

def load_model():
    try:
        return importlib.import_module("filter")
    except ImportError as error:
        raise InputError(f"the model (model/filter.py) cannot be imported, so the datasheet has no model figures: "
                         f"{error}") from None


def model_corners(run, model, names):
    """Model corner objects written by the model bench"""
    corners = {}
    for corner in names:
        path = run / "spec" / "model" / corner / "corner.json"
        if not path.is_file():
            raise InputError(f"{path} is missing, so the datasheet has no model at {corner}")
        try:
            loaded = model.load_corner(path)
        except Exception as error:
            raise InputError(f"{path} cannot be loaded by the model: {error}") from None
        gains = list(getattr(loaded, "gain_by_code", []))
        if len(gains) != 16:
            raise InputError(f"{path}: gain_by_code holds {len(gains)} values, 16 expected")
        for code, gain in enumerate(gains):
            number(gain, path, f"G at code {code}")
        corners[corner] = loaded
    return corners


def model_figures(model, corner, code, source):
    found = model.figures(corner, code)
    return {name: number(getattr(found, name, None), source, f"model {name} at code {code}")
            for name in ("f0", "bw", "peak_db")}


def model_response(model, corner, code, source):
    values = np.asarray(model.response(corner, code, FREQUENCIES))
    if values.shape != FREQUENCIES.shape or not np.all(np.isfinite(values)) or np.any(values == 0):
        raise InputError(f"{source}: the model's response at code {code} is not finite and non-zero at every frequency")
    return 20 * np.log10(np.abs(values))


# recorded runs

def first_sentence(paragraph):
    match = re.match(r"(.+?\.)(\s|$)", paragraph)
    return match[1] if match else paragraph


def table_lines(lines, heading, path, what):
    """Rows of the Markdown table whose header starts with heading, as lists of cells"""
    start = next((k for k, line in enumerate(lines) if line.startswith(heading)), None)
    if start is None or start + 1 >= len(lines) or not lines[start + 1].startswith("|---"):
        raise InputError(f"{path}: no table of {what}")
    header = [cell.strip() for cell in lines[start].strip().strip("|").split("|")]
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise InputError(f"{path}: '{line}' does not have {len(header)} columns")
        rows.append(cells)
    if not rows:
        raise InputError(f"{path}: the table of {what} is empty")
    return header, rows


def read_mismatch(path):
    """Samples of the recorded mismatch table and the sentence that names its run"""
    lines = read_text(path, "the mismatch samples of the recorded run").splitlines()
    paragraphs = [line for line in lines if line.strip() and not line.startswith(("#", "|"))]
    if not paragraphs:
        raise InputError(f"{path}: no note that names the run")
    header, rows = table_lines(lines, "| Corner | Sample |", path, "mismatch samples")
    wanted = ["Corner", "Sample"] + [heading for _, heading, _ in mismatch.COLUMNS]
    if header != wanted:
        raise InputError(f"{path}: the table's columns are not those of scripts/mismatch.py")
    samples = []
    for cells in rows:
        figures, misses = {}, []
        for (name, heading, _), cell in zip(mismatch.COLUMNS, cells[2:]):
            match = re.fullmatch(r"(\S+)(?: \(miss: ([\w, ]+)\))?", cell)
            if not match:
                raise InputError(f"{path}: {heading} of {cells[0]} sample {cells[1]} is '{cell}'")
            figures[name] = number(match[1], path, f"{heading} of {cells[0]} sample {cells[1]}")
            misses += match[2].split(", ") if match[2] else []
        samples.append((cells[0], cells[1], figures, misses))
    return {"note": first_sentence(paragraphs[0]), "samples": samples, "path": path}


def mismatch_corners(recorded, config, typical):
    """Corners of the recorded mismatch table, in the order of the configuration"""
    found = {corner for corner, _, _, _ in recorded["samples"]}
    unknown = sorted(found - set(corner_names(config)))
    if unknown:
        raise InputError(f"{recorded['path']}: the corner {', '.join(unknown)} is no [[corner]] of {config['path']}")
    if typical in found:
        raise InputError(f"{recorded['path']} holds samples at {typical}, whose samples come from the sign-off run")
    return [corner for corner in corner_names(config) if corner in found]


CROSSINGS_SECTION = "## Crossings of the ranges"


def read_crossings(path):
    """The crossings table of the design notes and the sentence that dates its run"""
    lines = read_text(path, "the crossings").splitlines()
    if CROSSINGS_SECTION not in lines:
        raise InputError(f"{path}: no section '{CROSSINGS_SECTION[3:]}', so the datasheet has no crossings")
    section = lines[lines.index(CROSSINGS_SECTION) + 1:]
    section = section[:next((k for k, line in enumerate(section) if line.startswith("## ")), len(section))]
    text = " ".join(line for line in section if line.strip() and not line.startswith(("|", "-")))
    dated = [sentence for sentence in re.split(r"(?<=\.) ", text) if re.search(r"\d{4}-\d\d-\d\d", sentence)]
    if not dated:
        raise InputError(f"{path}: the crossings section does not date its run")
    header, rows = table_lines(section, "| Crossing |", path, "crossings")
    for cells in rows:
        for heading, cell in zip(header[1:], cells[1:]):
            match = re.fullmatch(r"(\S+)(?: \(missed\))?", cell)
            number(match[1] if match else cell, path, f"{heading} at {cells[0]}")
    return {"note": dated[0], "header": header, "rows": rows}


def readme_parts(path):
    """Block diagram and ports table of the README"""
    text = read_text(path, "the block diagram and the ports")
    diagram = re.search(r"(?ms)^```\n(.*?)^```", text)
    ports = re.search(r"(?ms)^## Ports\n\n(\|.*?)\n\n", text + "\n\n")
    if not diagram:
        raise InputError(f"{path}: no block diagram")
    if not ports:
        raise InputError(f"{path}: no ports table")
    return diagram[1].rstrip("\n"), ports[1]


# layout

def core_size(gds, python, given, cell="core"):
    """Width and height of a drawn cell (the core unless named) in um, and where they come from"""
    option = "--core-size" if cell == "core" else "--filter-size"
    if given:
        match = re.fullmatch(r"([\d.]+)x([\d.]+)", given)
        if not match:
            raise InputError(f"{option} {given} is not WIDTHxHEIGHT in um")
        return float(match[1]), float(match[2]), "given on the command line of the generator"
    if not gds.is_file():
        raise InputError(f"{gds} is missing, so the datasheet has no {cell} area (or give {option})")
    if not python:
        raise InputError(f"no KLayout Python (PYTHON_EXE or --klayout-python) to read the {cell} area from "
                         f"{gds} (or give {option})")
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "box = layout.cell(sys.argv[2]).dbbox(); print(box.width(), box.height())\n")
    result = subprocess.run([python, "-c", script, str(gds), cell], capture_output=True, text=True)
    words = result.stdout.split()
    if result.returncode != 0 or len(words) != 2:
        raise InputError(f"{python} could not read the {cell} cell's box from {gds}: {result.stderr.strip()}")
    return (number(words[0], gds, f"{cell} width"), number(words[1], gds, f"{cell} height"),
            f"the bounding box of the {cell} cell in {project_path(gds)}, read with KLayout")


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Comment": f"Generated by {GENERATOR}"})
    size = path.stat().st_size
    print(f"datasheet: wrote {path} ({size // 1024} kB)")


def draw_response(path, data, colours):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner, (code, measured, modelled) in data.items():
        axis.semilogx(FREQUENCIES / 1e6, measured, color=colours[corner], label=f"{corner}, code {code}")
        axis.semilogx(FREQUENCIES / 1e6, modelled, "--", color=colours[corner], linewidth=0.9)
    axis.plot([], [], "k-", label="transistors")
    axis.plot([], [], "k--", linewidth=0.9, label="model")
    axis.axhline(-3.0103, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-30, 3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower center", fontsize=8, ncol=2)
    save(figure, path)
    plt.close(figure)


def draw_gain(path, data, colours):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    codes = np.arange(16)
    for corner, (gains, chosen) in data.items():
        axis.plot(codes, gains, "o-", markersize=3, color=colours[corner], label=corner)
        axis.plot([chosen], [gains[chosen]], "s", markersize=8, markerfacecolor="none", color=colours[corner])
    axis.axvline(design.DEFAULT_CODE, color="grey", linewidth=0.5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("G")
    axis.set_xticks(codes)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8)
    save(figure, path)
    plt.close(figure)


def draw_mismatch(path, data, window, colours):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.axhspan(*window, color="0.9", zorder=0, label=f"{window[0]:g} to {window[1]:g} kHz")
    ticks, labels, position = [], [], 0
    for corner, (label, samples) in data.items():
        places = np.arange(position, position + len(samples))
        untrimmed = [figures["bw_untrimmed_khz"] for figures in samples]
        trimmed = [figures["bw_khz"] for figures in samples]
        axis.vlines(places, np.minimum(untrimmed, trimmed), np.maximum(untrimmed, trimmed),
                    color=colours[corner], linewidth=0.6)
        axis.plot(places, untrimmed, "o", markerfacecolor="none", color=colours[corner])
        axis.plot(places, trimmed, "o", color=colours[corner])
        ticks.append(places.mean())
        labels.append(label)
        position += len(samples) + 2
    axis.plot([], [], "ko", markerfacecolor="none", label="untrimmed")
    axis.plot([], [], "ko", label="trimmed")
    axis.set_xticks(ticks)
    axis.set_xticklabels(labels, fontsize=8)
    axis.set_ylabel("-3 dB bandwidth (kHz)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=3, fontsize=8, frameon=False)
    save(figure, path)
    plt.close(figure)


def draw(plots, data):
    draw_response(plots["response"], data["response"], data["colours"])
    draw_gain(plots["gain"], data["gain"], data["colours"])
    draw_mismatch(plots["mismatch"], data["mismatch"], data["window"], data["colours"])


# Markdown

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def listed(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def span(values, decimals=1):
    low, high = min(values), max(values)
    return f"{low:.{decimals}f} to {high:.{decimals}f}" if high != low else f"{low:.{decimals}f}"


def corner_rows(corners):
    rows = []
    for corner in corners:
        passives = {PASSIVES.get(corner.get(part), "typical") for part in ("res", "cap", "hbt")}
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     " and ".join(sorted(passives)),
                     ", ".join(f"{name} = {value:g} V" for name, value in corner.get("params", {}).items())])
    return rows


def project_path(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def markdown(inputs):
    biquad, core, trim, model = inputs["biquad"], inputs["core"], inputs["trim"], inputs["model"]
    rows, plots = inputs["rows"], inputs["plots"]
    by_name = {row["name"]: row for row in rows if row["config"] == inputs["config"]["name"]}
    corners, typical, recorded_corners = inputs["corners"], inputs["typical"], inputs["recorded_corners"]
    typical_vdd = next(corner["vdd"] for corner in inputs["config"]["corners"] if corner["name"] == typical)
    signoff = f"the sign-off run of {biquad['date']}"
    vdds = [corner["vdd"] for corner in inputs["config"]["corners"]]
    temps = [corner["temp"] for corner in inputs["config"]["corners"]]
    default = design.DEFAULT_CODE
    width, height, area_source = inputs["area"]

    out = [f"<!-- Generated by {GENERATOR} (make datasheet); edits are lost at the next run. -->", "",
           "# tiara-pilot: pilot-tone band-pass biquad", "",
           "tiara-pilot is a fully differential switched-capacitor band-pass biquad in IHP SG13G2. It picks the "
           "1 MHz pilot tone out of the monitor-photodiode path of an optical transceiver, with a 500 kHz passband "
           "(Q of 2) and a design peak gain of 0 dB. It is clocked at 100 MHz from a 1.2 V supply. The amplifier is "
           "a voltage combiner of gain G near 1.3, and G is trimmed by four static pins, set at the filter's own "
           "supply and temperature, so that the bandwidth stays within the specification's window over process, "
           "supply, temperature and mismatch.", "",
           f"This datasheet and its plots are generated by `make datasheet` ({GENERATOR}). Every figure names its "
           "run. The sign-off runs are these:", "",
           f"- Filter: `signoff run {project_path(inputs['config']['path'])}` of {biquad['date']}, "
           f"verdict SIGNOFF {biquad['verdict']}.",
           f"- Core: `signoff run {project_path(inputs['core_config']['path'])}` of {core['date']}, "
           f"verdict SIGNOFF {core['verdict']}.", "",
           "## Block diagram", "", "```", inputs["diagram"], "```", "",
           "CR1 samples the input in phase 1 and gives its charge to X in phase 2. CRf sits on the output in "
           "phase 1 and on X in phase 2, and CR2 on Y in phase 1 and on VCMI in phase 2. The output is valid at the "
           "end of phase 1, where the next stage must sample it.", "",
           "## Ports", "", inputs["ports"], "",
           "## Operating conditions", "",
           f"The filter is specified from {min(vdds):g} V to {max(vdds):g} V and from {min(temps):g} C to "
           f"{max(temps):g} C, with the clock and bias current of the ports table. It is judged at these corners:", ""]
    out += table(["Corner", "Process", "Supply", "Temperature", "Passives", "Parameters"],
                 corner_rows(inputs["config"]["corners"]))

    # specification
    out += ["", "## Specification", "",
            f"Every row is from {signoff}, except the core's own row, which is from the core's sign-off run of "
            f"{core['date']}. The source names the extracted cells that a figure's bench simulated (the whole "
            "filter is drawn and extracted as one cell, biquad), or says that it comes from the schematic alone "
            "or from the model. A stretch row is printed and gates nothing. A row with a "
            "statistic over mismatch samples shows, at each of its corners, the figure that its limit judges: the "
            "mean less three sigma against a lower limit, the mean plus three sigma against an upper one.", ""]
    out += table(["Row", "Limit", "Unit", *corners, "Source", "Status"],
                 [[row["about"], row["limit"], row["unit"], *row["cells"].values(), row["source"],
                   row["status"]] for row in rows])
    reasons = [row for row in rows if row["reason_corners"]]
    if reasons:
        out += ["", "Rows that are not judged at every corner:", ""]
        out += [f"- {row['about']}: {row['reason_corners'].rstrip('.')}." for row in reasons]
    opened = [row for row in rows if row["reason"]]
    if opened:
        out += ["", "Open rows, with the reason from the pending list of the sign-off:", ""]
        out += [f"- {row['about']}: {row['reason'].rstrip('.')}." for row in opened]

    # response
    out += ["", "## Frequency response", "",
            f"![Trimmed response at {listed(corners)} against the model]({plots['response'].name})", "",
            f"The plot shows the response of the trim bench's trimmed run at each corner ({signoff}, "
            "transistors) as solid lines, and the model's response at the same code from the model bench's corner "
            "file as dashed lines. The table compares their figures.", ""]
    out += table(["Corner", "Code", "f0, transistors (kHz)", "f0, model (kHz)", "Bandwidth, transistors (kHz)",
                  "Bandwidth, model (kHz)", "Peak gain, transistors (dB)", "Peak gain, model (dB)"],
                 [[corner, trim[corner]["code"], f"{trim[corner]['f0_khz']:.1f}", f"{model[corner]['f0'] / 1e3:.1f}",
                   f"{trim[corner]['bw_khz']:.1f}", f"{model[corner]['bw'] / 1e3:.1f}",
                   f"{trim[corner]['peak_gain_db']:.2f}", f"{model[corner]['peak_db']:.2f}"] for corner in corners])

    # trim
    out += ["", "## Trim", "",
            f"G rises with the trim code, and the filter starts at code {default}. To trim, measure the -3 dB "
            f"bandwidth at code {default} and set the code that the trim map gives for it (`code_for` in "
            "`model/trim_map.py`). The map has no other input. A bandwidth above 500 kHz means that G is low, "
            "so the code goes up. Set the code at the supply and temperature at which the filter runs, and set "
            "it again when either moves. A code held over the supply and temperature range does not keep the "
            "bandwidth in the window. The trim bench runs this procedure at every corner and every mismatch "
            f"sample, so the bandwidth rows judge the procedure that ships. At the corners ({signoff}) it gave:", ""]
    out += table(["Corner", f"Bandwidth at code {default} (kHz)", "Code", "Bandwidth after trim (kHz)"],
                 [[corner, f"{trim[corner]['bw_untrimmed_khz']:.1f}", trim[corner]["code"],
                   f"{trim[corner]['bw_khz']:.1f}"] for corner in corners])
    out += ["", f"![G against the trim code at {listed(corners)}]({plots['gain'].name})", "",
            "The plot shows G at the end of phase 1 against the code, from the model bench's corner files "
            f"({signoff}). The open squares mark the code chosen at each corner, and the grey line the default "
            "code."]

    # mismatch
    recorded = inputs["mismatch"]
    window = by_name["bandwidth_mismatch"]
    spread = by_name["bandwidth_untrimmed_spread"]["cells"][typical]
    out += ["", "## Mismatch", "",
            f"The specification judges the trimmed bandwidth of every mismatch sample at {typical} "
            f"({window['limit']} {window['unit']}). The samples at {typical} are from {signoff}. Those at "
            f"{listed(recorded_corners)} are from a run outside CI, whose table notes: "
            f"\"{recorded['note']}\" The untrimmed bandwidth at {typical} spreads by {spread} % (sigma over mean). "
            f"At {typical} the sign-off judges only the bandwidth over mismatch, and the recorded table marks every "
            "row of the trim bench that a sample misses.", ""]
    summary = []
    for corner, label in [(typical, signoff)] + [(corner, "recorded run") for corner in recorded_corners]:
        chosen = [(sample, figures, misses) for name, sample, figures, misses in inputs["samples"]
                  if name == corner and sample != "nominal"]
        if not chosen:
            raise InputError(f"{recorded['path']}: no mismatch sample at {corner}")
        missed = [f"sample {sample}: {', '.join(misses)}" for sample, _, misses in chosen if misses]
        if corner == typical and window["status"].startswith("missed"):
            missed.append(window["name"])
        summary.append([corner, len(chosen), span([figures["bw_untrimmed_khz"] for _, figures, _ in chosen]),
                        span([figures["code"] for _, figures, _ in chosen], 0),
                        span([figures["bw_khz"] for _, figures, _ in chosen]),
                        span([figures["peak_gain_db"] for _, figures, _ in chosen], 2),
                        "; ".join(missed) or "none", label])
    out += table(["Corner", "Samples", "Untrimmed bandwidth (kHz)", "Codes", "Trimmed bandwidth (kHz)",
                  "Trimmed peak gain (dB)", "Limits missed", "Run"], summary)
    out += ["", f"![Untrimmed and trimmed bandwidth of every mismatch sample]({plots['mismatch'].name})", "",
            "The plot shows the bandwidth of each sample at its default code (open circles) and after trim (filled "
            f"circles), with the window of {window['limit']} {window['unit']} shaded."]

    # crossings
    crossings = inputs["crossings"]
    out += ["", "## Crossings of the ranges", "",
            "The benches were also run at the crossings of the supply, temperature and passive ranges, outside "
            f"CI, on the run that the design notes (section Crossings of the ranges) describe: \"{crossings['note']}\" "
            "A figure marked missed is outside the specification's limit of its row and is on the open list.", ""]
    out += table(crossings["header"], crossings["rows"])

    # power
    power = by_name["power"]
    out += ["", "## Power", "",
            f"The whole filter, clock generator included, draws {power['cells'][typical]} {power['unit']} at "
            f"{typical} and {typical_vdd:g} V ({signoff}, {power['source']}, limit {power['limit']} {power['unit']}). "
            "The core alone draws this supply current with the 10 uA bench current (linearity bench of the same "
            "run):", ""]
    out += table(["Corner", "Core supply current (uA)"],
                 [[corner, f"{inputs['supply'][corner]:.0f}"] for corner in corners])

    # noise and distortion
    hd3, noise = by_name["hd3"], by_name["output_noise"]
    out += ["", "## Noise and distortion", "",
            "Both figures come from the model, with its parameters from block simulations at each corner "
            f"({signoff}). They are stretch rows, so they gate nothing. The noise is an estimate, because ngspice "
            "has no periodic noise analysis and its devices are silent in transient. The model adds the kT/C noise "
            "of each switched branch to the amplifier's output noise from a .noise analysis.", ""]
    out += table(["Figure", "Limit", *corners, "Status"],
                 [[f"Third harmonic at 1 MHz, 200 mV pp differential input ({hd3['unit']})", hd3["limit"],
                   *hd3["cells"].values(), hd3["status"]],
                  [f"Integrated in-band output noise, estimate ({noise['unit']})", noise["limit"],
                   *noise["cells"].values(), noise["status"]]])

    # layout
    filter_width, filter_height, filter_source = inputs["filter_area"]
    out += ["", "## Layout", "",
            f"The whole filter is drawn as one cell and measures {filter_width:.1f} um by {filter_height:.1f} um, "
            f"{filter_width * filter_height:,.0f} um2 ({filter_source}). The core is placed at the bottom, the "
            "switch row and the clock generator above it with the phase lines between VSS shields, CR1 and CR2 "
            "over their own switches, and the arrays of CRf, C1, C2 and C3 on top.", "",
            f"![Filter layout]({inputs['filter_picture']})", "",
            f"The amplifier core (amplifier, trim devices and bias) measures {width:.1f} um by "
            f"{height:.1f} um, {width * height:,.0f} um2 ({area_source}).", "",
            f"![Core layout]({inputs['layout_picture']})", "",
            "The layout pictures are written by `layout/plot.py`."]

    # open items
    if inputs["items"]:
        out += ["", "## Open items", "",
                "These items of the pending list stand open at the sign-off run:", ""]
        out += table(["Item", "Reason"], [[key, reason] for key, reason in inputs["items"]])
    return "\n".join(out) + "\n"


# gather and write

def gather(options, model):
    """Every input of the datasheet, read and checked before anything is written"""
    config = read_config(options.config)
    core_config = read_config(options.core_config)
    print(f"datasheet: reading {options.run} and {options.core_run}", flush=True)
    biquad, core = run_report(options.run), run_report(options.core_run)
    pending_rows, items = read_pending(options.pending, config["name"])
    core_pending, _ = read_pending(options.pending, core_config["name"])
    corners, typical = corner_names(config), typical_corner(config)
    if len(corners) > len(COLOURS):
        raise InputError(f"{config['path']} has {len(corners)} corners, and the plots have colours for "
                         f"{len(COLOURS)}")
    print(f"datasheet: corners {', '.join(corners)} from {config['path']}", flush=True)

    # read the specification rows of the filter, then the core's own
    rows = []
    for chosen, run, open_rows in ((config, options.run, pending_rows), (core_config, options.core_run, core_pending)):
        values, statuses = read_values(run), read_statuses(run)
        for row in chosen["rows"]:
            rows.append(spec_row(row, values, statuses, open_rows, run, chosen, corners))
    for row in rows[len(config["rows"]):]:
        row["about"] += " (core sign-off)"
    for name in ("bandwidth_mismatch", "bandwidth_untrimmed_spread", "power", "hd3", "output_noise"):
        find_row(config, name)

    # read the trim runs, the model and the responses
    print("datasheet: reading the trim and model runs", flush=True)
    trim = {corner: trim_run(options.run, corner) for corner in corners}
    loaded = model_corners(options.run, model, corners)
    modelled, response, gains = {}, {}, {}
    for corner in corners:
        code, source = trim[corner]["code"], options.run / "spec" / "model" / corner / "corner.json"
        modelled[corner] = model_figures(model, loaded[corner], code, source)
        response[corner] = (code, measured_response(trim[corner]["response"]),
                            model_response(model, loaded[corner], code, source))
        gains[corner] = ([float(gain) for gain in loaded[corner].gain_by_code], code)

    # read the mismatch samples, the crossings and the supply currents
    print(f"datasheet: reading {options.mismatch} and {options.crossings}", flush=True)
    recorded = read_mismatch(options.mismatch)
    recorded_corners = mismatch_corners(recorded, config, typical)
    print(f"datasheet: recorded mismatch samples at {', '.join(recorded_corners)}", flush=True)
    count = find_row(config, "bandwidth_mismatch")["samples"]
    samples = [(corner, sample, figures, [])
               for corner, sample, figures in signoff_samples(options.run, typical, count)]
    samples += recorded["samples"]
    supply = {corner: printed(options.run / "spec" / "linearity" / corner / "run.log", ("supply_ua",))["supply_ua"]
              for corner in corners}
    diagram, ports = readme_parts(options.readme)
    for picture in (options.layout_picture, options.filter_picture):
        if not picture.is_file():
            raise InputError(f"{picture} is missing (written by layout/plot.py)")

    plots = {name: options.output.parent / file for name, file in PLOTS.items()}
    window = find_row(config, "bandwidth_mismatch")
    signoff_label = f"{typical}\nsign-off {biquad['date']}"
    return {
        "config": config, "core_config": core_config, "biquad": biquad, "core": core, "rows": rows,
        "corners": corners, "typical": typical, "recorded_corners": recorded_corners,
        "items": items, "trim": trim, "model": modelled, "mismatch": recorded, "samples": samples,
        "crossings": read_crossings(options.crossings), "supply": supply, "diagram": diagram, "ports": ports,
        "area": core_size(options.gds, options.klayout_python, options.core_size), "plots": plots,
        "layout_picture": os.path.relpath(options.layout_picture, options.output.parent),
        "filter_area": core_size(options.filter_gds, options.klayout_python, options.filter_size, "biquad"),
        "filter_picture": os.path.relpath(options.filter_picture, options.output.parent),
        "drawing": {
            "response": response, "gain": gains, "window": (window["min"], window["max"]),
            "colours": dict(zip(corners, COLOURS)),
            "mismatch": {corner: (signoff_label if corner == typical else f"{corner}\nrecorded",
                                  [figures for name, sample, figures, _ in samples
                                   if name == corner and sample != "nominal"])
                         for corner in [typical] + recorded_corners},
        },
    }


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "biquad")
    parser.add_argument("--core-run", type=Path, default=ROOT / "build" / "signoff" / "core")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "biquad.toml")
    parser.add_argument("--core-config", type=Path, default=ROOT / "signoff" / "core.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--mismatch", type=Path, default=ROOT / "doc" / "mismatch.md")
    parser.add_argument("--crossings", type=Path, default=ROOT / "doc" / "design-notes.md")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "core.gds")
    parser.add_argument("--klayout-python", default=os.environ.get("PYTHON_EXE"))
    parser.add_argument("--core-size", help="WIDTHxHEIGHT of the core in um, in place of reading the GDS")
    parser.add_argument("--layout-picture", type=Path, default=ROOT / "doc" / "core_layout.png")
    parser.add_argument("--filter-gds", type=Path, default=ROOT / "build" / "layout" / "biquad.gds")
    parser.add_argument("--filter-size", help="WIDTHxHEIGHT of the filter in um, in place of reading the GDS")
    parser.add_argument("--filter-picture", type=Path, default=ROOT / "doc" / "biquad_layout.png")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    options = parser.parse_args(arguments)

    try:
        inputs = gather(options, load_model())
        text = markdown(inputs)
        pyplot()
    except ImportError as error:
        print(f"datasheet: matplotlib is missing ({error}); make datasheet installs it", file=sys.stderr)
        return 1
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    options.output.parent.mkdir(parents=True, exist_ok=True)
    draw(inputs["plots"], inputs["drawing"])
    options.output.write_text(text)
    print(f"datasheet: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
