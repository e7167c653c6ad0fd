#!/usr/bin/env python3
# ============================================================================
# run_files.py
# Figures and waveforms read from sign-off run folders
# ============================================================================
"""Readers for the files that signoff and the benches leave in a run folder.

A run folder is what `signoff run` or `signoff sim` writes: spec/values.csv,
spec/table.md and spec/BENCH/RUN/run.log, where RUN is a corner, a corner
with its parameters or a corner with its sample number. Every reader raises
FileNotFoundError for a missing file and ValueError for one it can't read.
"""

import csv
import math
import pathlib
import re

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)")
SAMPLE = re.compile(r"_sample_(\d+)$")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------
def log_figures(path):
    """Every `name = number` line of a log, as name -> list of values."""
    figures = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if math.isfinite(value):
                figures.setdefault(match.group(1), []).append(value)
    return figures


def figure(path, name):
    """The last value printed under name, as signoff reads a bench's figure."""
    values = log_figures(path).get(name)
    if not values:
        raise ValueError(f"{path} prints no {name}")
    return values[-1]


def corner_of(run):
    """Corner of a run folder name such as ss_cold_sample_3 or tt_rp_cell_sigma_3."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if run == corner or run.startswith(corner + "_"):
            return corner
    raise ValueError(f"run {run} names no known corner")


def bench_logs(folder, bench):
    """Log of every run of a bench, as run name -> path, in name order: run.log
    of a deck, or command.log of a command bench."""
    base = pathlib.Path(folder) / "spec" / bench
    if not base.is_dir():
        raise FileNotFoundError(f"{base} holds no runs")
    logs = {}
    for run in sorted(path for path in base.iterdir() if path.is_dir()):
        for name in ("run.log", "command.log"):
            if (run / name).is_file():
                logs[run.name] = run / name
                break
    if not logs:
        raise FileNotFoundError(f"{base} holds no run.log or command.log")
    return logs


def corner_figures(folder, bench, name):
    """Every value of name in every run of a bench, as corner -> list of (run, value)."""
    found = {}
    for run, path in bench_logs(folder, bench).items():
        for value in log_figures(path).get(name, []):
            found.setdefault(corner_of(run), []).append((run, value))
    if not found:
        raise ValueError(f"no run of {bench} in {folder} prints {name}")
    return found


def sample_figures(folder, bench, name):
    """Values of name over the mismatch samples, as corner -> list in sample order."""
    found = {}
    for run, path in bench_logs(folder, bench).items():
        match = SAMPLE.search(run)
        if not match:
            continue
        found.setdefault(corner_of(run), []).append((int(match.group(1)), figure(path, name)))
    if not found:
        raise ValueError(f"{folder} holds no samples of {bench}")
    return {corner: [value for _, value in sorted(pairs)] for corner, pairs in found.items()}


# ----------------------------------------------------------------------------
# Figures of a whole run
# ----------------------------------------------------------------------------
def values(folder):
    """Rows of spec/values.csv, each with its value as a float."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise ValueError(f"{path} has columns {reader.fieldnames}, not {VALUE_COLUMNS}")
        rows = []
        for entry in reader:
            try:
                entry["value"] = float(entry["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: {entry['row']} has no number") from None
            rows.append(entry)
    if not rows:
        raise ValueError(f"{path} holds no figures")
    return rows


def row_by_corner(rows, name):
    """Values of one row, as corner -> list of (where, value)."""
    found = {}
    for entry in rows:
        if entry["row"] == name:
            found.setdefault(corner_of(entry["where"].split(",")[0].split()[0]), []).append(
                (entry["where"], entry["value"]))
    return found


# ----------------------------------------------------------------------------
# Waveforms written by wrdata
# ----------------------------------------------------------------------------
def waveform(path, names=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns name -> list of floats, with time first. Every name asked for
    must be present, time must rise, and no value may be missing.
    """
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "time":
        raise ValueError(f"{path} has no header of vector names")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {number}: {len(fields)} values for {len(header)} vectors")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}, line {number}: value not finite")
        for name, value in zip(header, row):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise ValueError(f"{path} holds fewer than two time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])) or time[-1] <= time[0]:
        raise ValueError(f"{path}: time does not rise")
    return columns


def log_label(path, label):
    """Text after the last `label:` line of a log, such as the stress bench's worst pair."""
    found = None
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        if line.startswith(label + ":"):
            found = line.split(":", 1)[1].strip()
    if not found:
        raise ValueError(f"{path} prints no {label}")
    return found
