"""Writes and runs the macro's RF decks for the command benches."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import rf, settle
from .measure.raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
BANDS = {0: 433e6, 1: 915e6}
# Trapezoidal integration at 30 points a period. Gear integration damps the tank: the same held
# run at tt_27c (1 V, -10.5 dBm available) gave 16.09 uA with gear at 40 points, 16.76 at 60 and
# 16.94 at 80, and 16.92 uA with trapezoidal integration at 30 points and 16.96 at 40. At
# 915 MHz a held run (1 V, -10.5 dBm available) read 12.22 uA at 30 points against 12.63 at 60,
# so the 915 MHz rows read about 3% of output current low. The KLU solver gave the 433 MHz run
# to the last printed digit, 12% faster.
POINTS_PER_PERIOD = 30
MEASURED_PERIODS = 20
VOUT_TOLERANCE = 2e-3
HOLD_TOLERANCE = 100e-9
HOLD_SERIES_OHM = 10

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"Unable to open input file|^Too (few|many) parameters", re.M)


class RunError(Exception):
    pass


@dataclass
class Result:
    name: str
    band: int
    pav_dbm: float
    held: bool
    vout: float
    delivered_w: float
    port_w: float
    hold_a: float
    settled: bool
    remaining: float
    nodes: dict = field(repr=False, default_factory=dict)
    pin_peak: float = float("nan")

    @property
    def pin_dbm(self):
        return rf.dbm(self.delivered_w)

    @property
    def available_w(self):
        return rf.watts(self.pav_dbm)

    @property
    def ratio_db(self):
        """Delivered over available power, in dB."""
        return self.pin_dbm - self.pav_dbm

    def output_current(self, rload):
        """DC current the macro drives into VOUT (load plus holding source)."""
        return self.vout / rload + self.hold_a


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set: run this bench through signoff") from None


def _ic_lines(nodes):
    lines = []
    for name, value in sorted(nodes.items()):
        lines.append(f".ic v({name})={value:.6g}")
    return "\n".join(lines)


class Bench:
    """One command bench's runs in its own folder, at the corner that signoff set."""

    def __init__(self, name, rload=100e3, fixture="fixture.inc"):
        self.folder, self.header, self.netlist = environment()
        self.name = name
        self.rload = rload
        # set to run a band's tuning at another frequency (the match sweep)
        self.frequency = None
        self.fixture = ROOT / "benches" / fixture
        self.points_per_period = POINTS_PER_PERIOD
        self.count = 0
        self.log = open(self.folder / f"{name}.log", "a")
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")

    def frequency_of(self, band):
        return self.frequency or BANDS[band]

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def deck(self, run_name, band, pav_dbm, duration, hold=None, nodes=None, envelope=None,
             stored=None, rload=None):
        frequency = self.frequency_of(band)
        period = 1.0 / frequency
        stored = stored if stored is not None else duration
        step = period / self.points_per_period
        lines = [
            f"* kanrex {self.name} run {run_name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'cells' / 'kanrex.spice'}",
            f".param freq={frequency:g} pav_dbm={pav_dbm:.4f} band={band} "
            f"rload={rload or self.rload:g}",
            envelope or "Venv env 0 1",
            f".include {self.fixture}",
        ]
        if hold is not None:
            # Trapezoidal integration leaves an undamped step-to-step ring in the current of an
            # ideal source that drives a capacitor, and held runs judge that current. 10 Ohm in
            # series damps it within a few steps and moves VOUT by 10 Ohm times the current
            # (under 0.5 mV); the run reports the VOUT it measured.
            lines.append(f"Vhold holdsrc 0 {hold:.6g}")
            lines.append(f"Rhold holdsrc vout {HOLD_SERIES_OHM:g}")
        if nodes:
            lines.append(_ic_lines(nodes))
        saved = "v(rfp) v(rfn) i(vprobep) i(vproben) v(portp) v(portn) v(vout)"
        if hold is not None:
            saved += " i(vhold)"
        lines += [
            ".options num_threads=1 reltol=1e-3 method=trap klu",
            f".tran {step:.4g} {duration:.4g} {duration - stored:.4g} {step:.4g}",
            ".control",
            "set filetype=binary",
            "run",
            "rusage tranpoints trantime",
            f"write {run_name}.raw {saved}",
            f"write {run_name}.nodes.raw all",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def simulate(self, run_name, text):
        deck_path = self.folder / f"{run_name}.sp"
        log_path = self.folder / f"{run_name}.log"
        deck_path.write_text(text)
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder,
                                  stdout=log, stderr=subprocess.STDOUT)
        output = log_path.read_text(errors="replace")
        found = [line for line in output.splitlines() if _ERROR.search(line)]
        if done.returncode != 0 or found:
            raise RunError(f"ngspice failed in {log_path}: {found[:3] or done.returncode}")
        cost = re.findall(r"(?im)^\s*(Transient (?:analysis time|timepoints)\s*=\s*\S+)", output)
        if cost:
            self.note(f"{run_name}: " + ", ".join(cost))

    def run(self, band, pav_dbm, duration, hold=None, nodes=None, envelope=None, rload=None,
            window=None, hold_tolerance=HOLD_TOLERANCE, vout_tolerance=VOUT_TOLERANCE):
        """One RF run, measured over its last whole periods and judged for settling."""
        self.count += 1
        run_name = f"{self.name}_{self.count}"
        frequency = self.frequency_of(band)
        period = 1.0 / frequency
        window = window or 0.5e-6
        stored = 2 * window + 2 * period
        self.simulate(run_name, self.deck(run_name, band, pav_dbm, duration, hold, nodes,
                                          envelope, stored, rload))
        vectors = read_raw(self.folder / f"{run_name}.raw")[-1]["vectors"]
        time = vectors["time"]
        delivered = rf.port_power(time, [vectors["v(rfp)"], vectors["v(rfn)"]],
                                  [vectors["i(vprobep)"], vectors["i(vproben)"]],
                                  frequency, MEASURED_PERIODS)
        port = rf.port_power(time, [vectors["v(portp)"], vectors["v(portn)"]],
                             [vectors["i(vprobep)"], vectors["i(vproben)"]],
                             frequency, MEASURED_PERIODS)
        start, stop = rf.window(time, MEASURED_PERIODS, frequency)
        vout = rf.mean(time, vectors["v(vout)"], start, stop)
        pin_peak = rf.differential_peak(time, vectors["v(rfp)"], vectors["v(rfn)"], frequency,
                                        MEASURED_PERIODS)
        hold_a = 0.0
        if hold is not None:
            # Vhold's branch current flows from VOUT into the source.
            current = vectors["i(vhold)"]
            hold_a = rf.mean(time, current, start, stop)
            judged = settle.judge(time, current, period, window, hold_tolerance,
                                  floor=hold_tolerance / 5)
        else:
            judged = settle.judge(time, vectors["v(vout)"], period, window, vout_tolerance)
        nodes = self.node_means(run_name, frequency)
        # Raw files run to tens of MB; the deck and its log stay for inspection.
        (self.folder / f"{run_name}.raw").unlink()
        (self.folder / f"{run_name}.nodes.raw").unlink()
        result = Result(run_name, band, pav_dbm, hold is not None, float(vout), delivered,
                        port, float(hold_a), judged.settled, judged.remaining, nodes, pin_peak)
        self.note(f"{run_name}: band {band} pav {pav_dbm:.3f} dBm hold {hold} "
                  f"-> pin {rf.dbm(delivered) if delivered > 0 else float('nan'):.3f} dBm "
                  f"pin peak {pin_peak:.4f} V vout {vout:.4f} V hold {hold_a * 1e6:.4f} uA settled {judged.settled} "
                  f"remaining {judged.remaining:.3g}")
        return result

    def node_means(self, run_name, frequency):
        """Each node's average over the last period, to start the next run from."""
        vectors = read_raw(self.folder / f"{run_name}.nodes.raw")[-1]["vectors"]
        time = vectors["time"]
        start = time[-1] - 1.0 / frequency
        means = {}
        for name, values in vectors.items():
            if not name.startswith("v(") and "(" in name:
                continue
            node = name[2:-1] if name.startswith("v(") else name
            if node in ("time", "env") or "#" in node or node.startswith("src") \
                    or node.startswith("port") or node.startswith("loss") or node.startswith("leg"):
                continue
            if "." not in node and node not in ("vout", "rfp", "rfn", "band", "pgood"):
                continue
            means[node] = float(rf.mean(time, values, start, time[-1]))
        return means


_LOW_RAIL = re.compile(r"^xdut\.(?:gn[ab](\d)|xvbias\.(?:nref(\d)|xu(\d)[pn]))$")
_HIGH_RAIL = re.compile(r"^xdut\.(?:gp[ab](\d)|xvbias\.(?:pref(\d)|xd(\d)[pn]))$")


def scale_rails(nodes, vout):
    """Move a run's node voltages to a new VOUT for the next run's start.

    The stack scales with VOUT. Gate levels and their references keep their offset from the
    source rail of the stage device they bias, and the bank's VG, which depends on the RF
    alone, stays.
    """
    old = nodes.get("vout")
    if not old:
        return dict(nodes)
    factor = vout / old
    old_rails = [0.0, nodes.get("xdut.v1", old / 3), nodes.get("xdut.v2", 2 * old / 3), old]
    new_rails = [rail * factor for rail in old_rails]
    moved = {}
    for name, value in nodes.items():
        low = _LOW_RAIL.match(name)
        high = _HIGH_RAIL.match(name)
        if ".xbank." in name:
            moved[name] = value
        elif low:
            stage = int(next(group for group in low.groups() if group))
            moved[name] = value + new_rails[stage - 1] - old_rails[stage - 1]
        elif high:
            stage = int(next(group for group in high.groups() if group))
            moved[name] = value + new_rails[stage] - old_rails[stage]
        else:
            moved[name] = value * factor
    return moved


def figure(name, value):
    if not np.isfinite(value):
        raise RunError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def signoff_band(argument, usage):
    """The band that signoff sets for this run, else the one given on the command line."""
    try:
        band = int(float(os.environ.get("SIGNOFF_BAND", argument or "")))
    except ValueError:
        raise SystemExit(usage) from None
    if band not in BANDS:
        raise SystemExit(f"band {band} is not 0 or 1")
    return band


def run_command(main):
    """A command bench's entry: a failed run or measurement exits 1 with its reason."""
    try:
        main(sys.argv[1:])
    except (RunError, rf.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
