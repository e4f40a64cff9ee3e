"""PCE and VOUT of the Verilog-A model against power, load and frequency, with the transistors' points.

CSV columns: corner, band, freq_hz, rload_ohm, pin_dbm, vout_v, pce_pct, source (model or transistors)

python3 -m kanrex.model_sweeps RUNS OUT [CORNER,...], RUNS holding one model-bench folder a corner
"""

import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

from .deck import Bench, RunError
from .measure import fit, rf
from .model import LABELS, equivalent_sweep

CORNERS = ("tt_27c", "ss_0c", "ff_70c")
POWERS = (-25.0, 0.0, 0.1)
LOADS = np.logspace(4, 7, 31)
LOAD_POWER = -13.0
FREQUENCY_SPAN = 0.15
VOUT_LIMIT = 0.05
POWER_LIMIT = 1.0
COLUMNS = ["corner", "band", "freq_hz", "rload_ohm", "pin_dbm", "vout_v", "pce_pct", "source"]


def runner(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        os.environ[name] = str(folder)
    return Bench("sweeps")


def row(corner, band, frequency, rload, pin, vout, source):
    return [corner, band, f"{frequency:.6g}", f"{rload:.6g}", f"{pin:.4f}", f"{vout:.5f}",
            f"{100 * rf.pce(vout, rload, rf.watts(pin)):.3f}", source]


def transistor_points(data, bands, output, temperature):
    """Each held run moved to its VOUT into 100 kOhm, and the 1 V sensitivity points."""
    points = []
    for entry in data["points"]:
        band = entry["band"]
        frequency = fit.BAND_FREQUENCY[band]
        power = rf.watts(entry["pin_dbm"])
        conductance = fit.output_conductance(bands[band], output, power, entry["vout"],
                                             frequency, frequency, temperature)
        vout = fit.free_from_held(entry["vout"], entry["current"], conductance, fit.RLOAD)
        points.append((band, entry["pin_dbm"], vout, entry["kind"]))
    for label, values in data["sensitivity"].items():
        band = next(key for key, name in LABELS.items() if name == label)
        points.append((band, values["transistors_dbm"], fit.SENS_VOUT, "sens"))
    return points


def corner_sweeps(corner, folder, out, writer, report):
    try:
        parameters = json.loads((folder / "model_parameters.json").read_text())
        data = json.loads((folder / "model_points.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RunError(f"{corner}: no model-bench results in {folder}: {error}") from None
    if "sensitivity" not in data:
        raise RunError(f"{corner}: the model bench did not finish in {folder}")
    bands, output = fit.parameters_from_dict(parameters)
    temperature = float(parameters["temperature_c"])
    bench = runner(out / corner)

    # power
    powers, (low, high) = equivalent_sweep(bench, "power", bands, output, temperature,
                                           [(0, fit.RLOAD), (1, fit.RLOAD)], ("Vpin",) + POWERS)
    swept = {0: low, 1: high}
    for band in (0, 1):
        for pin, vout in zip(powers, swept[band]):
            writer.writerow(row(corner, band, fit.BAND_FREQUENCY[band], fit.RLOAD, pin, vout,
                                "model"))

    # load
    for band in (0, 1):
        _, vouts = equivalent_sweep(bench, f"load{band}", bands, output, temperature,
                                    [(band, load) for load in LOADS],
                                    ("Vpin", LOAD_POWER, LOAD_POWER, 1.0))
        for load, vout in zip(LOADS, vouts):
            writer.writerow(row(corner, band, fit.BAND_FREQUENCY[band], load, LOAD_POWER,
                                vout[0], "model"))

    # frequency
    for band in (0, 1):
        centre = fit.BAND_FREQUENCY[band] / 1e6
        start, stop = round(centre * (1 - FREQUENCY_SPAN)), round(centre * (1 + FREQUENCY_SPAN))
        frequencies, (vout,) = equivalent_sweep(bench, f"frequency{band}", bands, output,
                                                temperature, [(band, fit.RLOAD)],
                                                ("Vfreq0", start, stop, 1.0), pin_dbm=LOAD_POWER)
        for frequency, level in zip(frequencies, vout):
            writer.writerow(row(corner, band, 1e6 * frequency, fit.RLOAD, LOAD_POWER, level,
                                "model"))

    # transistors beside the model
    for band, pin, vout, kind in transistor_points(data, bands, output, temperature):
        writer.writerow(row(corner, band, fit.BAND_FREQUENCY[band], fit.RLOAD, pin, vout,
                            "transistors"))
        model_vout = float(np.interp(pin, powers, swept[band]))
        rising = swept[band]
        if vout <= rising[0] or vout >= rising[-1]:
            gap_db = float("nan")
        else:
            gap_db = float(np.interp(vout, rising, powers)) - pin
        beyond = abs(model_vout - vout) > VOUT_LIMIT or not abs(gap_db) <= POWER_LIMIT
        report.append(f"{corner} {LABELS[band]} MHz {kind:5s} {pin:7.2f} dBm: transistors "
                      f"{vout:.3f} V, model {model_vout:.3f} V ({1e3 * (model_vout - vout):+.0f} mV, "
                      f"{gap_db:+.2f} dB){'  beyond 50 mV or 1 dB' if beyond else ''}")


def main(arguments):
    if len(arguments) not in (2, 3):
        raise SystemExit(__doc__)
    runs, out = Path(arguments[0]), Path(arguments[1])
    corners = arguments[2].split(",") if len(arguments) == 3 else CORNERS
    out.mkdir(parents=True, exist_ok=True)
    report = []
    with open(out / "sweeps.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for corner in corners:
            corner_sweeps(corner, runs / corner, out, writer, report)
    (out / "summary.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RunError, fit.FitError, rf.MeasureError) as error:
        print(f"model sweeps failed: {error}", file=sys.stderr)
        sys.exit(1)
