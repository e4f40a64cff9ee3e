"""Command bench: each block's load on the RF pins, from the fundamentals of its pin currents.

python3 -m kanrex.pinload [BAND, else SIGNOFF_BAND]
"""

import math
import re

import numpy as np

from .deck import MEASURED_PERIODS, ROOT, Bench, RunError, figure, run_command, signoff_band
from .measure import rf
from .measure.raw import read_raw
from .search import RLOAD, held

BLOCKS = ("rect", "vbias", "bank")
TARGET_V = 1.0
FIRST_PAV_DBM = {0: -12.5, 1: -11.5}
# the point is taken once the macro's output current is this close to what 100 kOhm needs at 1 V
POINT_TOLERANCE = 0.1
POINT_RUNS = 4
CLAMP_PAV_DBM = 0.0
CLAMP_VOUT = 1.3
TOP = ROOT / "cells" / "kanrex.spice"
_BLOCK_LINE = re.compile(r"^X(rect|vbias|bank)\s+RFP\s+RFN\s+(.*)$")


def probed_top(folder):
    """The macro's top cell with a 0 V probe in series with each block's two RF pins."""
    lines, found = [], []
    for line in TOP.read_text().splitlines():
        match = _BLOCK_LINE.match(line)
        if match:
            block, rest = match.groups()
            lines += [f"Vpin_{block}_p RFP RFP_{block} 0", f"Vpin_{block}_n RFN RFN_{block} 0",
                      f"X{block} RFP_{block} RFN_{block} {rest}"]
            found.append(block)
        else:
            lines.append(line)
    if sorted(found) != sorted(BLOCKS):
        raise RunError(f"{TOP}: RF pins found on {found}, wanted {list(BLOCKS)}")
    path = folder / "kanrex_probed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def probe_names(block):
    return [f"v.xdut.vpin_{block}_{side}#branch" for side in "pn"]


def vector(vectors, name):
    for key in (name, f"i({name.split('#')[0]})"):
        if key in vectors:
            return vectors[key]
    raise RunError(f"no vector {name} in the run")


def block_load(time, pins, currents, frequency):
    """Power into a block, and its capacitance and conductance a pin, at the fundamental."""
    power = rf.port_power(time, pins, currents, frequency, MEASURED_PERIODS)
    admittances = [rf.phasor(time, current, frequency, MEASURED_PERIODS)
                   / rf.phasor(time, pin, frequency, MEASURED_PERIODS)
                   for pin, current in zip(pins, currents)]
    admittance = np.mean(admittances)
    return power, admittance.imag / (2 * math.pi * frequency), admittance.real


class PinBench(Bench):
    """The macro's RF runs with the probed top cell; each run's block loads are kept by name."""

    def __init__(self, name):
        super().__init__(name)
        self.top = probed_top(self.folder)
        self.loads = {}
        self.running = None

    def deck(self, run_name, *arguments, **options):
        text = super().deck(run_name, *arguments, **options)
        plain = f".include {TOP}"
        if plain not in text:
            raise RunError("the deck does not include the macro's top cell")
        probes = " ".join(name for block in BLOCKS for name in probe_names(block))
        return (text.replace(plain, f".include {self.top}")
                .replace(f"write {run_name}.raw ", f"write {run_name}.raw {probes} "))

    def run(self, band, *arguments, **options):
        self.running = self.frequency_of(band)
        return super().run(band, *arguments, **options)

    def simulate(self, run_name, text):
        super().simulate(run_name, text)
        vectors = read_raw(self.folder / f"{run_name}.raw")[-1]["vectors"]
        time = vectors["time"]
        pins = [vectors["v(rfp)"], vectors["v(rfn)"]]
        self.loads[run_name] = {
            block: block_load(time, pins, [vector(vectors, name) for name in probe_names(block)],
                              self.running)
            for block in BLOCKS}


def one_volt_point(bench, band):
    """Held runs at 1 V, stepped in available power until the output current is what 100 kOhm needs.

    The first step takes the current as the square of the drive; later steps are secants through
    the two nearest runs, because near 1 V the current rises faster than that (tt_27c, 433 MHz:
    8.0 to 13.9 uA from -13.1 to -12.1 dBm available).
    """
    needed = TARGET_V / RLOAD
    run = held(bench, band, FIRST_PAV_DBM[band], TARGET_V)
    runs = [run]
    while abs(run.output_current(RLOAD) - needed) > POINT_TOLERANCE * needed:
        if len(runs) == POINT_RUNS:
            raise RunError(f"no held run within {100 * POINT_TOLERANCE:.0f}% of {needed * 1e6:g} uA "
                           f"after {POINT_RUNS} runs (last {run.output_current(RLOAD) * 1e6:.2f} uA)")
        if len(runs) == 1:
            ratio = needed / max(run.output_current(RLOAD), needed / 8)
            step = 10 * math.log10(ratio)
        else:
            near = sorted(runs, key=lambda r: abs(r.output_current(RLOAD) - needed))[:2]
            (p1, i1), (p2, i2) = [(r.pav_dbm, r.output_current(RLOAD)) for r in near]
            if abs(i2 - i1) < 1e-9:
                raise RunError("two held runs gave the same output current")
            step = p1 + (needed - i1) * (p2 - p1) / (i2 - i1) - run.pav_dbm
        step = min(max(step, -3.0), 3.0)
        run = held(bench, band, run.pav_dbm + step, TARGET_V, run.nodes)
        runs.append(run)
    return run


def report(bench, result, prefix=""):
    """Figures of one held run: loss, each block's share and load a pin, the core's efficiency."""
    loads = bench.loads[result.name]
    delivered = result.delivered_w
    figure(f"{prefix}pav_dbm", result.pav_dbm)
    figure(f"{prefix}pin_dbm", result.pin_dbm)
    figure(f"{prefix}loss_db", result.pav_dbm - result.pin_dbm)
    for block in BLOCKS:
        power, capacitance, conductance = loads[block]
        figure(f"{prefix}{block}_pct", 100 * power / delivered)
        figure(f"{prefix}{block}_ff", 1e15 * capacitance)
        figure(f"{prefix}{block}_us", 1e6 * conductance)
    core = loads["rect"][0] + loads["vbias"][0]
    figure(f"{prefix}wiring_pct", 100 * (1 - sum(load[0] for load in loads.values()) / delivered))
    figure(f"{prefix}core_pct", 100 * result.vout * result.output_current(RLOAD) / core)


def main(arguments):
    band = signoff_band(arguments[0] if arguments else None, __doc__)
    bench = PinBench(f"pinload{band}")
    point = one_volt_point(bench, band)
    report(bench, point)
    if band == 0:
        clamp = held(bench, band, CLAMP_PAV_DBM, CLAMP_VOUT, point.nodes)
        report(bench, clamp, "clamp_")


if __name__ == "__main__":
    run_command(main)
