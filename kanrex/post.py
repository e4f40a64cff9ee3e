"""Post scripts of plain decks: read what the deck wrote in SIGNOFF_DIR, print figures.

python3 -m kanrex.post stress | mode | pgood
"""

import os
import sys
from pathlib import Path

import numpy as np

from .deck import figure
from .measure import pgood, settle, step
from .measure.raw import RawFileError, read_raw
from .measure.rf import MeasureError
from .netlist import mos_devices, parameter, read_deck

STRESS_SETTLE_WINDOW = 2e-6


def clamped(response):
    """Whether VOUT came back after the step, as it does while the limiter still holds it.

    A step larger than the macro's surplus current pulls VOUT out of the clamp to a new level
    with no ring, which the step judge would read as a first-order response.
    """
    return abs(response.after - response.before) < abs(response.excursion) / 2


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("SIGNOFF_DIR is not set: run this through signoff") from None


def node(vectors, name):
    if name == "0":
        return None
    for key in (f"v({name})", name):
        if key in vectors:
            return vectors[key]
    raise RawFileError(f"no vector for net {name}")


def device_stress(here, deck, vectors, time):
    """Largest gate-source, gate-drain and drain-source voltage of any MOS, written to stress.txt."""
    devices = mos_devices(deck)
    if not devices:
        raise SystemExit("no MOS device found in the deck")
    zero = np.zeros_like(time)
    worst = {"vgs": (0.0, ""), "vgd": (0.0, ""), "vds": (0.0, "")}
    for name, nets in devices:
        drain, gate, source = (node(vectors, nets[key]) for key in "dgs")
        drain = zero if drain is None else drain
        gate = zero if gate is None else gate
        source = zero if source is None else source
        for key, value in (("vgs", gate - source), ("vgd", gate - drain),
                           ("vds", drain - source)):
            peak = float(np.max(np.abs(value)))
            if peak > worst[key][0]:
                worst[key] = (peak, name)
    with open(here / "stress.txt", "w") as report:
        for key, (peak, name) in worst.items():
            report.write(f"{key} {peak:.4f} V at {name}\n")
    return worst


def step_parameters(deck, high):
    """Step time, run length and point limit of the clamp deck for the band."""
    suffix = "high" if high else "low"
    return (parameter(deck, f"step_time_{suffix}"), parameter(deck, f"step_stop_{suffix}"),
            parameter(deck, "max_points"))


def clamp_run(here):
    """Vectors, time, VOUT and deck lines of a clamp run; the raw file is removed once read."""
    vectors = read_raw(here / "clamp.raw")[-1]["vectors"]
    (here / "clamp.raw").unlink()
    return vectors, vectors["time"], node(vectors, "vout"), read_deck(here / "run.sp")


def stress():
    here = folder()
    vectors, time, vout, deck = clamp_run(here)
    high = float(os.environ.get("SIGNOFF_BAND", "0")) > 0.5
    period = 1 / (915e6 if high else 433e6)
    try:
        step_time, stop, limit = step_parameters(deck, high)
    except ValueError as error:
        raise SystemExit(f"post failed: {error}") from None

    # ngspice writes what it has when the point limit stops it
    if time.size >= limit or time[-1] < stop - period / 100:
        raise MeasureError(f"run stopped at {1e6 * time[-1]:.4g} us of {1e6 * stop:.4g} us, "
                           f"after {time.size} time points (limit {limit:.0f})")
    # the peak counts only from a run that settled before its step
    ahead = time <= step_time
    judged = settle.judge(time[ahead], vout[ahead], period, STRESS_SETTLE_WINDOW, 2e-3)
    if not judged.settled:
        raise MeasureError(f"VOUT has not settled before the step: {judged.remaining:.3g} V "
                           "still to come")
    worst = device_stress(here, deck, vectors, time)
    figure("vout_v", float(np.max(vout)))
    figure("vgs_v", worst["vgs"][0])
    figure("vgd_v", worst["vgd"][0])
    figure("vds_v", worst["vds"][0])
    figure("stress_v", max(peak for peak, _ in worst.values()))

    # Peak and stress stand whatever the step gives. A step that cannot be read prints no
    # step_ratio, so its row has no value and fails.
    try:
        response = step.judge(time, vout, period, step_time, STRESS_SETTLE_WINDOW)
        if not clamped(response):
            raise MeasureError(f"the step moved VOUT from {response.before:.4f} V to "
                               f"{response.after:.4f} V for good, out of the clamp")
    except MeasureError as error:
        print(f"step not judged: {error}")
        return
    figure("final_v", response.before)
    figure("change_mv", 1e3 * (response.after - response.before))
    figure("excursion_mv", 1e3 * response.excursion)
    figure("undershoot_mv", 1e3 * response.undershoot)
    figure("step_ratio", response.ratio)


def mode():
    """Peak VOUT and device stress of a clamp run across an RF gap or a BAND change."""
    here = folder()
    vectors, time, vout, deck = clamp_run(here)
    try:
        event = parameter(deck, "event_time")
    except ValueError as error:
        raise SystemExit(f"post failed: {error}") from None
    worst = device_stress(here, deck, vectors, time)
    after = time >= event
    figure("before_v", float(np.max(vout[~after])))
    figure("vout_v", float(np.max(vout[after])))
    figure("stress_v", max(peak for peak, _ in worst.values()))


def detector():
    vectors = read_raw(folder() / "pgood.raw")[-1]["vectors"]
    judged = pgood.judge(vectors["time"], node(vectors, "vout"), node(vectors, "pgood"))
    figure("started", 1.0 if judged.started else 0.0)
    figure("rises", judged.rises)
    figure("falls", judged.falls)
    figure("glitches", judged.glitches)
    if judged.rises:
        figure("rise_v", judged.rise_vout)
    if judged.falls:
        figure("fall_v", judged.fall_vout)
    if judged.rises and judged.falls:
        figure("hysteresis_v", judged.rise_vout - judged.fall_vout)


if __name__ == "__main__":
    try:
        {"stress": stress, "mode": mode, "pgood": detector}[sys.argv[1]]()
    except (KeyError, IndexError):
        raise SystemExit(__doc__)
    except (RawFileError, MeasureError) as error:
        raise SystemExit(f"post failed: {error}")
