"""Available-to-delivered loss and S11 against frequency around one band, VOUT held at 1 V.

python3 -m kanrex.match [BAND, else SIGNOFF_BAND]

A command bench for the datasheet sweeps, outside CI. It writes match.csv in SIGNOFF_DIR.
"""

import csv
import os

from .deck import BANDS, Bench, RunError, environment, figure, run_command, signoff_band
from .measure import rf
from .search import held

# steps of 5% of the band frequency, about half the tank's bandwidth at a loaded Q near 10
STEP = 0.05
STEPS_EACH_SIDE = 3
HELD_VOUT = 1.0
PAV_DBM = -12.0
COLUMNS = ("corner", "band", "freq_hz", "pav_dbm", "pin_dbm", "loss_db", "s11_db", "vout_v",
           "hold_ua")


def point(result, frequency, corner):
    """One row of match.csv from a held run."""
    if result.delivered_w <= 0 or result.port_w <= 0:
        raise rf.MeasureError(f"{result.name}: no power flows into the macro")
    if result.port_w < result.delivered_w * (1 - 1e-6):
        raise rf.MeasureError(f"{result.name}: the pins take more power than the port gives")
    return {
        "corner": corner,
        "band": result.band,
        "freq_hz": frequency,
        "pav_dbm": result.pav_dbm,
        "pin_dbm": result.pin_dbm,
        "loss_db": result.ratio_db,
        "s11_db": rf.s11_db(result.port_w, result.available_w),
        "vout_v": result.vout,
        "hold_ua": result.hold_a * 1e6,
    }


def sweep(band, pav_dbm, corner):
    """Held runs from the band frequency outwards, each started from its neighbour's nodes."""
    bench = Bench(f"match_{band}")
    centre = BANDS[band]
    bench.frequency = centre
    first = held(bench, band, pav_dbm, HELD_VOUT)
    points = [point(first, centre, corner)]
    for side in (1, -1):
        nodes = first.nodes
        for step in range(1, STEPS_EACH_SIDE + 1):
            bench.frequency = centre * (1 + side * step * STEP)
            result = held(bench, band, pav_dbm, HELD_VOUT, nodes=nodes)
            nodes = result.nodes
            points.append(point(result, bench.frequency, corner))
    return sorted(points, key=lambda entry: entry["freq_hz"])


def write(path, points):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for entry in points:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in entry.items()})


def main(arguments):
    band = signoff_band(arguments[0] if arguments else None, __doc__)
    pav_dbm = float(os.environ.get("SIGNOFF_PAV_DBM", PAV_DBM))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise RunError("SIGNOFF_CORNER is not set: run this bench through signoff")
    points = sweep(band, pav_dbm, corner)
    folder, _, _ = environment()
    write(folder / "match.csv", points)
    centre = min(points, key=lambda entry: abs(entry["freq_hz"] - BANDS[band]))
    figure("loss_db", centre["loss_db"])
    figure("s11_db", centre["s11_db"])
    figure("best_s11_mhz", min(points, key=lambda entry: entry["s11_db"])["freq_hz"] / 1e6)


if __name__ == "__main__":
    run_command(main)
