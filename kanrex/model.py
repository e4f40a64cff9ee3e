"""Command bench: block runs of the five leaves, the model's fit, and its figures at one corner.

python3 -m kanrex.model
"""

import json
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dataclasses import asdict

from .deck import BANDS, ROOT, Bench, RunError, figure, scale_rails
from .measure import fit, rf
from .measure.raw import RawFileError, read_vectors
from .measure.search import SearchError, crossing
from .search import start_nodes

WORKERS = 3
DRIVE_HALF_OHM = 10
POINTS_PER_PERIOD = 20
WARM_DURATION = 3.0e-6
WARM_WINDOW = 0.4e-6
RUN_DURATION = 1.0e-6
RUN_WINDOW = 0.25e-6
CONTINUATION = 0.8e-6
CONTINUATIONS = 4
HOLD_TOLERANCE = 0.5e-6

SENS_GUESS_PEAK = 0.29
# A warm run that drives almost nothing has not shown that its bias nodes moved (at ss_0c the
# first one drove -0.01 uA and was judged settled), so it goes again at a larger swing.
WARM_LEAST = 3e-6
WARM_STEP = 0.03
WARM_TRIES = 4
# Fit swings as fractions of the estimated 1 V sensitivity swing, at VOUT held at 0.6 and 1.5 V.
# They put the held runs near the load line of 100 kOhm (at tt_27c 6 to 20 uA at 0.6 V and 2 to
# 17 uA at 1.5 V). 915 MHz runs cost twice as much, so that band gets one run a level and
# shares the core's law with 433 MHz.
FIT_SWINGS = {0: {0.6: (0.87, 0.97), 1.5: (1.10, 1.26)}, 1: {0.6: (0.92,), 1.5: (1.18,)}}
FIT_TOP = 1.5
CURRENT_SLOPE = 36.5
HELD_OUT = {0: (1.3,)}
# The upper fit level and the held-out level stay below the limiter's knee: at ff_70c the limiter
# sank 0.8 mA at 1.5 V, and the core's current under it could not be read.
LIMITER_CEILING = 1e-6
KNEE_MARGIN = 0.05
HELD_OUT_MARGIN = 0.1
LIMITER_STEP = 2e-3
IDLE_VOUTS = (0.6, 1.0, 1.5)
IDLE_STEP = 20e-6
IDLE_AVERAGE = 5e-6
MODEL_SWEEP = (-25.0, 0.0, 0.05)
MODEL_AGREEMENT = 2e-3
OSDI = ROOT / "build" / "model" / "kanrex.osdi"
LABELS = {0: "433", 1: "915"}


class Blocks:
    """The macro's leaves driven at their pins with no tank, and the limiter and idle runs."""

    def __init__(self):
        self.lock = threading.Lock()
        self.serial = 0
        self.cost = 0.0
        probe = Bench("model")
        self.folder, self.header, self.netlist = probe.folder, probe.header, probe.netlist
        self.log = probe

    def bench(self, tag):
        with self.lock:
            self.serial += 1
            name = f"{tag}{self.serial}"
        bench = Bench(name, rload=1e15, fixture="drive.inc")
        bench.points_per_period = POINTS_PER_PERIOD
        return bench

    def charge(self, bench):
        """Adds the ngspice transient time of a bench's runs to the bench's cost."""
        bench.log.flush()
        text = (self.folder / f"{bench.name}.log").read_text()
        spent = sum(float(value) for value in
                    re.findall(r"Transient analysis time = ([0-9.eE+-]+)", text))
        with self.lock:
            self.cost += spent

    def held(self, tag, band, peak, vout, nodes, duration=RUN_DURATION, window=RUN_WINDOW):
        bench = self.bench(tag)
        pav = source_dbm(peak)
        try:
            result = bench.run(band, pav, duration, hold=vout, nodes=nodes, window=window,
                               hold_tolerance=HOLD_TOLERANCE)
            for _ in range(CONTINUATIONS):
                if result.settled:
                    break
                result = bench.run(band, pav, CONTINUATION, hold=vout, nodes=result.nodes,
                                   window=RUN_WINDOW, hold_tolerance=HOLD_TOLERANCE)
        finally:
            self.charge(bench)
        if not result.settled:
            raise RunError(f"{result.name} has not settled: {result.remaining:.3g} A to come")
        return result

    def limiter(self):
        bench = Bench("limiter")
        bench.simulate("limiter", "\n".join([
            "* limiter current against VOUT", f".include {self.header}",
            f".include {self.netlist}", "Xlimiter vout 0 kanrex_limiter", "Vsweep vout 0 0",
            ".options num_threads=1", ".control", "set filetype=binary",
            f"dc Vsweep 0 1.95 {LIMITER_STEP:g}", "write limiter.raw v(vout) i(vsweep)",
            ".endc", ".end", ""]))
        vectors = read_vectors(self.folder / "limiter.raw", ["v(vout)", "i(vsweep)"])
        return {"vout": vectors["v(vout)"].real.tolist(),
                "current": (-vectors["i(vsweep)"].real).tolist()}

    def idle(self):
        """Current of the macro with VOUT held and no RF, a level at a time, from a transient."""
        bench = Bench("idle", rload=1e15, fixture="drive.inc")
        points = []
        for index, level in enumerate(IDLE_VOUTS):
            start = index * IDLE_STEP + (1e-6 if index else 0.0)
            points += [f"{start:.6g} {level}", f"{(index + 1) * IDLE_STEP:.6g} {level}"]
        bench.simulate("idle", "\n".join([
            "* macro current with VOUT held and no RF", f".include {self.header}",
            f".include {self.netlist}", f".include {ROOT / 'cells' / 'kanrex.spice'}",
            ".param freq=433e6 pav_dbm=-60 band=0 rload=1e15", "Venv env 0 0",
            f".include {bench.fixture}", f"Vhold vout 0 PWL({' '.join(points)})",
            ".options num_threads=1", f".tran 20n {len(IDLE_VOUTS) * IDLE_STEP:.6g}",
            ".control", "set filetype=binary", "run", "rusage trantime",
            "write idle.raw i(vhold)", ".endc", ".end", ""]))
        vectors = read_vectors(self.folder / "idle.raw", ["time", "i(vhold)"])
        time_axis = vectors["time"].real
        current = -vectors["i(vhold)"].real
        averages = [rf.mean(time_axis, current, (index + 1) * IDLE_STEP - IDLE_AVERAGE,
                            (index + 1) * IDLE_STEP) for index in range(len(IDLE_VOUTS))]
        self.charge(bench)
        return {"vout": list(IDLE_VOUTS), "current": [float(value) for value in averages]}


def source_dbm(peak):
    """Available power of the drive whose open terminals swing `peak` a pin."""
    return rf.dbm(rf.available_power(2.0 * peak, 2.0 * DRIVE_HALF_OHM))


def band_nodes(nodes, band):
    """Start nodes for another band: the bank's nodes but VG start again from the deck."""
    if band == 0:
        return dict(nodes)
    return {name: value for name, value in nodes.items()
            if ".xbank." not in name or name.endswith(".vg")}


def point(result, kind):
    return {"kind": kind, "band": result.band, "vout": result.vout, "peak": result.pin_peak,
            "pin_dbm": result.pin_dbm, "current": result.hold_a, "name": result.name}


def below_knee(limiter):
    """Highest VOUT that the held runs may use: KNEE_MARGIN under the lowest VOUT from which the
    limiter alone draws LIMITER_CEILING or more all the way up its sweep."""
    vout = np.asarray(limiter["vout"])
    current = np.asarray(limiter["current"])
    under = np.nonzero(current < LIMITER_CEILING)[0]
    if under.size == 0:
        raise RunError("the limiter draws 1 uA or more over its whole sweep")
    knee = vout[under[-1] + 1] if under[-1] + 1 < vout.size else vout[-1]
    return float(knee) - KNEE_MARGIN


def warm_up(blocks, band):
    """A settled held run at 1 V that drives at least WARM_LEAST, from a fresh start."""
    peak = SENS_GUESS_PEAK
    nodes = start_nodes(fit.SENS_VOUT, band == 0)
    for _ in range(WARM_TRIES):
        result = blocks.held("warm", band, peak, fit.SENS_VOUT, nodes, WARM_DURATION,
                             WARM_WINDOW)
        if result.hold_a >= WARM_LEAST:
            return result
        peak += WARM_STEP
        nodes = result.nodes
    raise RunError(f"band {band}: {result.hold_a * 1e6:.3f} uA at 1 V from a {peak:.3f} V swing")


def sens_swing(warm):
    """Swing for 10 uA into VOUT at 1 V, from the warm run and a typical log slope."""
    current = max(warm.hold_a, 0.5e-6)
    return warm.pin_peak - math.log(current / (fit.SENS_VOUT / fit.RLOAD)) / CURRENT_SLOPE


def model_card(bands, output):
    values = [f"{name}_{LABELS[band]}={value:.10g}"
              for band in (0, 1) for name, value in asdict(bands[band]).items()]
    values += [f"{name}={value:.10g}" for name, value in asdict(output).items()]
    lines = [".model equivalent kanrex"]
    for index in range(0, len(values), 4):
        lines.append("+ " + " ".join(values[index:index + 4]))
    return "\n".join(lines)


def equivalent_sweep(bench, name, bands, output, temperature, loads, sweep, pin_dbm=-10.0,
                     freq_mhz=None):
    """One .dc of the Verilog-A model: loads is a list of (band, rload), each its own instance
    on the shared PIN node, at its band's frequency unless freq_mhz is given; sweep is
    (source, start, stop, step), e.g. Vpin or Vfreq0. Returns the swept values and one VOUT
    array for each load."""
    if not OSDI.is_file():
        raise RunError(f"{OSDI} is missing: make model builds it")
    source, first, last, step = sweep
    lines = [f"* kanrex equivalent circuit, {name}", ".control", f"pre_osdi {OSDI}", ".endc",
             model_card(bands, output), f"Vpin pin 0 {pin_dbm:g}"]
    for index, (band, rload) in enumerate(loads):
        frequency = freq_mhz if freq_mhz is not None else BANDS[band] / 1e6
        lines += [f"Vband{index} band{index} 0 {band}", f"Vfreq{index} freq{index} 0 {frequency:g}",
                  f"Nmacro{index} out{index} 0 pin freq{index} band{index} equivalent",
                  f"Rload{index} out{index} 0 {rload:g}"]
    saved = " ".join(f"v(out{index})" for index in range(len(loads)))
    lines += [".options num_threads=1", f".temp {temperature:g}", ".control",
              "set filetype=binary", f"dc {source} {first:g} {last:g} {step:g}",
              f"write {name}.raw {saved}", ".endc", ".end", ""]
    bench.simulate(name, "\n".join(lines))
    vectors = read_vectors(bench.folder / f"{name}.raw",
                           ["v(v-sweep)"] + [f"v(out{index})" for index in range(len(loads))])
    swept = vectors["v(v-sweep)"].real
    expected = int(round((last - first) / step)) + 1
    if swept.size != expected:
        raise RunError(f"{name}: {swept.size} sweep points, {expected} expected")
    return swept, [vectors[f"v(out{index})"].real for index in range(len(loads))]


def fitted_parameters(data, temperature):
    vk, n = fit.fit_limiter(data["limiter"], temperature)
    gq = fit.fit_quiescent(data["idle"], data["limiter"])
    output = fit.OutputParameters(vk, n, gq)
    runs = [entry for entry in data["points"] if entry["kind"] == "fit"]
    columns = {"band": [entry["band"] for entry in runs],
               "peak": [entry["peak"] for entry in runs],
               "vout": [entry["vout"] for entry in runs],
               "current": [entry["current"] for entry in runs],
               "power": [rf.watts(entry["pin_dbm"]) for entry in runs]}
    bands, quality = fit.fit_bands(columns, output, temperature)
    if set(bands) != {0, 1}:
        raise fit.FitError("both bands must be fitted")
    return bands, output, quality


def transistor_sensitivity(runs):
    """Delivered power for 10 uA into VOUT held at 1 V, between the held runs."""
    needed = fit.SENS_VOUT / fit.RLOAD
    return crossing([(run.pin_dbm, run.hold_a - needed) for run in runs])


def bracketed(runs):
    needed = fit.SENS_VOUT / fit.RLOAD
    return min(run.hold_a for run in runs) <= needed <= max(run.hold_a for run in runs)


def main():
    blocks = Blocks()
    folder = blocks.folder
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise RunError("SIGNOFF_TEMP is not set")
    started = time.time()
    data = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature_c": temperature,
            "points": []}
    warm = {}
    sens_runs = {0: [], 1: []}

    # block runs for the fit, each band from its own warm run at 1 V
    with ThreadPoolExecutor(WORKERS) as pool:
        limiter = pool.submit(blocks.limiter)
        idle = pool.submit(blocks.idle)
        warming = {band: pool.submit(warm_up, blocks, band) for band in (0, 1)}
        data["limiter"] = limiter.result()
        ceiling = below_knee(data["limiter"])
        data["upper_vout"] = min(FIT_TOP, ceiling)
        jobs = []
        for band in (0, 1):
            warm[band] = warming[band].result()
            sens_runs[band].append(warm[band])
            swing = sens_swing(warm[band])
            for vout, shares in FIT_SWINGS[band].items():
                level = min(vout, ceiling)
                for share in shares:
                    jobs.append(pool.submit(blocks.held, "fit", band, share * swing, level,
                                            scale_rails(warm[band].nodes, level)))
        fit_runs = [job.result() for job in jobs]
        data["idle"] = idle.result()
    data["points"] += [point(run, "fit") for run in fit_runs]
    (folder / "model_points.json").write_text(json.dumps(data, indent=1))
    bands, output, quality = fitted_parameters(data, temperature)
    parameters = fit.parameters_dict(bands, output)
    parameters.update(corner=data["corner"], temperature_c=temperature, **quality)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    def frequency(band):
        return fit.BAND_FREQUENCY[band]

    # held runs the fit never sees: 1 V for the sensitivity, and points across the span
    with ThreadPoolExecutor(WORKERS) as pool:
        # The second 1 V run is placed from the warm run and a typical log slope, not from the
        # model: at tt_27c the model's own swing overshot 10 uA at both bands and needed a third.
        second = {band: pool.submit(blocks.held, "sens", band, sens_swing(warm[band]),
                                    fit.SENS_VOUT, warm[band].nodes) for band in (0, 1)}
        held_out = []
        for band, levels in HELD_OUT.items():
            for vout in levels:
                vout = min(vout, data["upper_vout"] - HELD_OUT_MARGIN)
                peak = fit.swing_for(bands[band], output, vout, vout / fit.RLOAD,
                                     frequency(band), frequency(band), temperature)
                held_out.append(pool.submit(blocks.held, "check", band, peak, vout,
                                            scale_rails(warm[band].nodes, vout)))
        for band in (0, 1):
            sens_runs[band].append(second[band].result())
        held_out = [job.result() for job in held_out]
        third = {}
        for band in (0, 1):
            if not bracketed(sens_runs[band]):
                runs = sens_runs[band]
                needed = fit.SENS_VOUT / fit.RLOAD
                peak = crossing([(run.pin_peak, run.hold_a - needed) for run in runs])
                nearest = min(runs, key=lambda run: abs(run.hold_a - needed))
                third[band] = pool.submit(blocks.held, "sens", band, peak, fit.SENS_VOUT,
                                          nearest.nodes)
        for band, job in third.items():
            sens_runs[band].append(job.result())
    for band in (0, 1):
        data["points"] += [point(run, "sens") for run in sens_runs[band]]
    data["points"] += [point(run, "check") for run in held_out]
    data["cost_s"] = blocks.cost
    (folder / "model_points.json").write_text(json.dumps(data, indent=1))

    # the Verilog-A model at 100 kOhm on both bands
    model = Bench("equivalent")
    powers, (vout433, vout915) = equivalent_sweep(
        model, "sweep_100k", bands, output, temperature, [(0, fit.RLOAD), (1, fit.RLOAD)],
        ("Vpin",) + MODEL_SWEEP)
    swept = {0: vout433, 1: vout915}
    for band in (0, 1):
        for pin in (-20.0, -14.0, -8.0):
            expected = fit.free_vout(bands[band], output, rf.watts(pin), fit.RLOAD,
                                     frequency(band), frequency(band), temperature)
            found = float(np.interp(pin, powers, swept[band]))
            if abs(found - expected) > MODEL_AGREEMENT:
                raise RunError(f"Verilog-A model gives {found:.4f} V at {pin} dBm, "
                               f"{LABELS[band]} MHz, and its equations {expected:.4f} V")

    # figures
    model_sens = {band: fit.rising_crossing(powers, swept[band]) for band in (0, 1)}
    transistor_sens = {band: transistor_sensitivity(sens_runs[band]) for band in (0, 1)}
    efficiency = swept[0] ** 2 / fit.RLOAD / np.array([rf.watts(pin) for pin in powers])
    errors = []
    for band in (0, 1):
        errors.append(float(np.interp(transistor_sens[band], powers, swept[band])) - fit.SENS_VOUT)
    for run in held_out:
        power = rf.watts(run.pin_dbm)
        conductance = fit.output_conductance(bands[run.band], output, power, run.vout,
                                             frequency(run.band), frequency(run.band),
                                             temperature)
        transistors = fit.free_from_held(run.vout, run.hold_a, conductance, fit.RLOAD)
        errors.append(float(np.interp(run.pin_dbm, powers, swept[run.band])) - transistors)
    data["sensitivity"] = {LABELS[band]: {"model_dbm": model_sens[band],
                                          "transistors_dbm": transistor_sens[band]}
                           for band in (0, 1)}
    data["vout_errors_v"] = errors
    data["cost_s"] = blocks.cost
    data["wall_s"] = time.time() - started
    (folder / "model_points.json").write_text(json.dumps(data, indent=1))

    figure("sens_error_db", fit.largest_gap([model_sens[0], model_sens[1]],
                                            [transistor_sens[0], transistor_sens[1]]))
    figure("pce25_span_db", fit.span_db(powers, efficiency))
    figure("vout_error_mv", 1e3 * float(np.max(np.abs(errors))))
    for band in (0, 1):
        figure(f"sens{LABELS[band]}_model_dbm", model_sens[band])
        figure(f"sens{LABELS[band]}_transistors_dbm", transistor_sens[band])
    figure("peak_pce433_pct", 100 * float(np.max(efficiency)))
    figure("core_s", blocks.cost)
    figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (RunError, rf.MeasureError, fit.FitError, RawFileError, SearchError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
