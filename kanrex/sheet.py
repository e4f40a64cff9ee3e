"""Readers of the datasheet's inputs: a signoff run, the make datasheet sweeps, the model sweeps."""

import csv
import json
import math
import re
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .deck import BANDS
from .measure.raw import RawFileError, read_vectors
from .table import ROOT, read_table, read_values

LIMITS = ROOT / "signoff" / "kanrex.limits.toml"
MODEL_COLUMNS = ("corner", "band", "freq_hz", "rload_ohm", "pin_dbm", "vout_v", "pce_pct",
                 "source")
MODEL_SOURCES = ("model", "transistors")
MATCH_COLUMNS = ("corner", "band", "freq_hz", "pav_dbm", "pin_dbm", "loss_db", "s11_db",
                 "vout_v", "hold_ua")
MODEL_BENCH = "model"
PCE_TOLERANCE = 0.02


class InputError(Exception):
    pass


def corners(path=LIMITS):
    """The specification's corners, in order, with their temperatures."""
    found = {entry["name"]: entry["temp"] for entry in tomllib.loads(Path(path).read_text())["corner"]}
    if not found:
        raise InputError(f"{path} names no corner")
    return found


def commit_of(folder):
    """The commit stamp that make wrote beside a sweep."""
    path = Path(folder) / "commit"
    if not path.is_file():
        raise InputError(f"{path} is missing: the sweep was not made by make datasheet")
    text = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", text):
        raise InputError(f"{path} holds no commit: {text!r}")
    return text


# signoff run

@dataclass
class Run:
    folder: Path
    table: dict
    values: dict
    corners: list
    verdict: str


def read_run(folder):
    folder = Path(folder)
    spec = folder / "spec"
    for name in ("table.md", "values.csv"):
        if not (spec / name).is_file():
            raise InputError(f"{spec / name} is missing: not a signoff run folder")
    report = folder / "report.json"
    if not report.is_file():
        raise InputError(f"{report} is missing: not a signoff run folder")
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{report} has no verdict") from error
    try:
        values, found = read_values(spec / "values.csv")
    except (KeyError, ValueError) as error:
        raise InputError(f"{spec / 'values.csv'} is garbled: {error}") from error
    return Run(folder, read_table(spec / "table.md"), values, found, verdict)


def drawn_cells(folder):
    """Cells that a run simulated from their extracted layout (netlists/CELL.spice)."""
    netlists = Path(folder) / "netlists"
    if not netlists.is_dir():
        raise InputError(f"{netlists} is missing: cannot tell drawn blocks from schematics")
    return {path.name[:-len(".spice")] for path in netlists.glob("*.spice")
            if not path.name.endswith(".schematic.spice")}


def bench_cells(folder, bench):
    """Subcircuits that signoff supplied to a bench's runs."""
    found = set()
    paths = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    for path in paths:
        found |= {match.lower() for match in
                  re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"))}
    if not paths:
        raise InputError(f"{Path(folder) / 'spec' / bench} holds no run with its cells.spice")
    return found


def netlist_kind(folder, bench):
    """'extracted' when a bench simulated any drawn block, else 'schematic'."""
    if bench == MODEL_BENCH:
        return "model"
    return "extracted" if bench_cells(folder, bench) & drawn_cells(folder) else "schematic"


def pgood_samples(folder, corner, count):
    """Rising and falling PGOOD thresholds of each mismatch sample of the pgood bench."""
    runs = sorted((Path(folder) / "spec" / "pgood").glob(f"{corner}_sample_*"))
    if len(runs) != count:
        raise InputError(f"{len(runs)} pgood samples at {corner} in {folder}, {count} expected")
    rise, fall = [], []
    for run in runs:
        log = run / "post.log"
        text = log.read_text() if log.is_file() else ""
        found = dict(re.findall(r"(?m)^(rise_v|fall_v) = (\S+)$", text))
        if set(found) != {"rise_v", "fall_v"}:
            raise InputError(f"{log} has no rising and falling threshold")
        rise.append(float(found["rise_v"]))
        fall.append(float(found["fall_v"]))
    return np.array(rise), np.array(fall)


def sigma(values):
    """Sample standard deviation, as the specification's spread rows take it."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise InputError("a spread needs two or more finite values")
    return float(np.std(values, ddof=1))


# make datasheet sweeps

def _csv_rows(path, columns):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != columns:
            raise InputError(f"{path}: columns {reader.fieldnames}, expected {list(columns)}")
        rows = list(reader)
    if not rows:
        raise InputError(f"{path} holds no data")
    return rows


def _number(text, path, column):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{path}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}: {column} is not finite")
    return value


def _band(text, path):
    band = int(_number(text, path, "band"))
    if band not in BANDS or float(text) != band:
        raise InputError(f"{path}: band {text!r} is not 0 (433 MHz) or 1 (915 MHz)")
    return band


def read_match(folder, least_points=5):
    """{(corner, band): arrays of freq_hz, loss_db, s11_db} from the match bench's runs."""
    paths = sorted((Path(folder) / "spec" / "match").glob("*/match.csv"))
    if not paths:
        raise InputError(f"{folder} holds no match.csv: run the match sweep")
    found = {}
    for path in paths:
        rows = _csv_rows(path, MATCH_COLUMNS)
        key = (rows[0]["corner"], _band(rows[0]["band"], path))
        table = {column: np.array([_number(row[column], path, column) for row in rows])
                 for column in ("freq_hz", "pin_dbm", "pav_dbm", "loss_db", "s11_db")}
        if len(rows) < least_points:
            raise InputError(f"{path}: {len(rows)} frequencies, {least_points} or more expected")
        if np.any(table["loss_db"] > 0) or np.any(table["s11_db"] > 0):
            raise InputError(f"{path}: a gain where a loss belongs")
        if key in found:
            raise InputError(f"{path}: a second sweep of {key}")
        found[key] = table
    return found


def read_limiter(folder, names):
    """{corner: (VOUT, current into the limiter)} from the limiter_iv runs."""
    found = {}
    for corner in names:
        path = Path(folder) / "spec" / "limiter_iv" / corner / "limiter_iv.raw"
        try:
            vectors = read_vectors(path, ["v(vout)", "i(vhold)"])
        except RawFileError as error:
            raise InputError(str(error)) from error
        if vectors["v(vout)"].size < 20:
            raise InputError(f"{path}: sweep too short")
        # Vhold's branch current flows from VOUT into the source, so the limiter takes its negative
        found[corner] = (vectors["v(vout)"], -vectors["i(vhold)"])
    return found


def binned(time, signal, bins):
    """Mean of a waveform over equal time bins, with each bin's centre."""
    edges = np.linspace(time[0], time[-1], bins + 1)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, bins - 1)
    counts = np.bincount(index, minlength=bins)
    if np.any(counts == 0):
        raise InputError("waveform too coarse for its bins")
    weights = np.gradient(time)
    means = np.bincount(index, weights=signal * weights, minlength=bins) / \
        np.bincount(index, weights=weights, minlength=bins)
    return (edges[:-1] + edges[1:]) / 2, means


def read_coldwave(folder, names, bins=400):
    """{(corner, band): (time, VOUT, switch gate)} from the coldwave runs, bin-averaged."""
    found = {}
    for corner in names:
        for band in BANDS:
            path = Path(folder) / "spec" / "coldwave" / f"{corner}_band_{band:.1f}" / "coldwave.raw"
            try:
                vectors = read_vectors(path, ["time", "v(vout)", "v(xdut.xbank.sw)"])
            except RawFileError as error:
                raise InputError(str(error)) from error
            time = vectors["time"]
            _, vout = binned(time, vectors["v(vout)"], bins)
            centres, gate = binned(time, vectors["v(xdut.xbank.sw)"], bins)
            found[corner, band] = (centres, vout, gate)
    return found


# model sweeps

def check_pce(vout, rload, pin_dbm, pce_pct, where):
    expected = 100 * vout ** 2 / rload / (1e-3 * 10 ** (pin_dbm / 10))
    if abs(pce_pct - expected) > PCE_TOLERANCE * max(expected, 1.0):
        raise InputError(f"{where}: PCE {pce_pct:.3g}% against {expected:.3g}% from VOUT, "
                         "load and delivered power")


def read_model_sweeps(folder, names):
    """Every row of the model sweeps' CSV files, checked, as a list of dicts."""
    paths = sorted(Path(folder).glob("*.csv"))
    if not paths:
        raise InputError(f"{folder} holds no CSV file: run make model-sweeps")
    found = []
    for path in paths:
        for line, row in enumerate(_csv_rows(path, MODEL_COLUMNS), start=2):
            where = f"{path}:{line}"
            if row["corner"] not in names:
                raise InputError(f"{where}: corner {row['corner']!r} is not in the specification")
            if row["source"] not in MODEL_SOURCES:
                raise InputError(f"{where}: source {row['source']!r}, not model or transistors")
            entry = {"corner": row["corner"], "band": _band(row["band"], where),
                     "source": row["source"]}
            for column in ("freq_hz", "rload_ohm", "pin_dbm", "vout_v", "pce_pct"):
                entry[column] = _number(row[column], where, column)
            if entry["rload_ohm"] <= 0 or entry["freq_hz"] <= 0:
                raise InputError(f"{where}: load and frequency must be positive")
            check_pce(entry["vout_v"], entry["rload_ohm"], entry["pin_dbm"], entry["pce_pct"],
                      where)
            found.append(entry)
    return found


def at_band_centre(entry):
    return abs(entry["freq_hz"] / BANDS[entry["band"]] - 1) < 0.005


def power_curves(rows, rload):
    """{(source, corner, band): (pin_dbm, vout_v, pce_pct)} at the band centres into rload."""
    grouped = defaultdict(list)
    for entry in rows:
        if at_band_centre(entry) and math.isclose(entry["rload_ohm"], rload, rel_tol=1e-3):
            grouped[entry["source"], entry["corner"], entry["band"]].append(entry)
    return {key: tuple(np.array([entry[column] for entry in sorted(found, key=lambda e: e["pin_dbm"])])
                       for column in ("pin_dbm", "vout_v", "pce_pct"))
            for key, found in grouped.items()}


def load_curves(rows, least_loads=3):
    """{(corner, band, pin_dbm): (rload_ohm, vout_v)} of the model at the band centres."""
    grouped = defaultdict(list)
    for entry in rows:
        if entry["source"] == "model" and at_band_centre(entry):
            grouped[entry["corner"], entry["band"], round(entry["pin_dbm"], 2)].append(entry)
    return {key: tuple(np.array([entry[column] for entry in sorted(found, key=lambda e: e["rload_ohm"])])
                       for column in ("rload_ohm", "vout_v"))
            for key, found in grouped.items()
            if len({entry["rload_ohm"] for entry in found}) >= least_loads}
