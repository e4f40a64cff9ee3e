"""Command bench: phase margin of the limiter's shunt loop, broken at the shunt gate.

The loop is opened with a series voltage probe and a current injection at the gate
net `sg` (double injection), so the loading on both sides stays as it is. It is judged while
clamping at 1.9 V, and across the knee from a current feed.
"""

import math
import re

import numpy as np

from .deck import Bench, RunError, figure, run_command
from .measure.raw import read_vectors

CLAMP_VOUT = 1.9
LOAD = 1e6
CLOAD = 20e-12
SOURCE_RESISTANCES = (5e3, 50e3, 1e12)
CURRENT_FEED = 1e12
OP_TOLERANCE = 0.02
AC_START = 1.0

# every 10 mV across the knees of all corners, and every 1 mV where the shunt starts to conduct
KNEE_RANGE = (1.40, 1.80)
KNEE_STEP = 0.01
ONSET_CURRENTS = (0.3e-6, 30e-6)
SWEEP_TOP = 1.95
SWEEP_STEP = 0.001


def open_limiter(netlist):
    """The netlist with the probe and injection source placed at the shunt gate."""
    match = re.search(r"(?ims)^\.subckt\s+kanrex_limiter\b.*?^\.ends", netlist)
    if not match:
        raise RunError("no kanrex_limiter in the netlist")
    body = match.group(0)
    shunt = re.search(r"(?im)^(xshunt\s+)(\S+)\s+(sg)(\s)", body)
    if not shunt:
        raise RunError("no Xshunt with its gate on sg in kanrex_limiter")
    opened = body[:shunt.start(3)] + "sg_loop" + body[shunt.end(3):]
    opened = re.sub(r"(?im)^\.ends", "Vloop sg sg_loop dc 0 ac 0\nIloop 0 sg dc 0 ac 0\n.ends",
                    opened, count=1)
    return netlist[:match.start()] + opened + netlist[match.end():]


class NoCrossing(RunError):
    """A loop gain that never reaches 1, which cannot ring."""


def phase_margin(frequency, gain):
    """Worst margin over every unity crossing, with that crossing and the gain at the start.

    Near the knee the gain can peak above 1 from below, or fall through 1 and rise again, so
    every crossing is judged.
    """
    magnitude = np.abs(gain)
    if np.max(magnitude) <= 1.0:
        raise NoCrossing(f"loop gain stays below 1 (at most {np.max(magnitude):.3g})")
    crossings = np.nonzero(np.diff(np.sign(magnitude - 1.0)))[0]
    if crossings.size == 0:
        raise RunError("loop gain stays above 1 over the sweep")
    phase = np.unwrap(np.angle(gain))
    worst = None
    for index in crossings + 1:
        fraction = (math.log(magnitude[index - 1])) / (
            math.log(magnitude[index - 1]) - math.log(magnitude[index]))
        crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
        crossing_frequency = math.exp(math.log(frequency[index - 1]) + fraction * (
            math.log(frequency[index]) - math.log(frequency[index - 1])))
        margin = 180.0 + math.degrees(crossing_phase)
        if worst is None or margin < worst[0]:
            worst = (margin, crossing_frequency)
    return worst[0], worst[1], magnitude[0]


def knee_levels(vout, current):
    """The knee's grid on points of the upward sweep, with the onset added."""
    coarse = np.arange(KNEE_RANGE[0], KNEE_RANGE[1] + KNEE_STEP / 2, KNEE_STEP)
    onset = vout[(current >= ONSET_CURRENTS[0]) & (current <= ONSET_CURRENTS[1])
                 & (vout >= KNEE_RANGE[0]) & (vout <= KNEE_RANGE[1])]
    return sorted({round(float(level), 3) for level in np.concatenate((coarse, onset))})


class LoopBench:
    def __init__(self):
        self.bench = Bench("loop")
        self.folder, self.header = self.bench.folder, self.bench.header
        self.opened = self.folder / "limiter_opened.spice"
        self.opened.write_text(open_limiter(self.bench.netlist.read_text()))
        self.report = open(self.folder / "loop.txt", "w")

    def sweep(self):
        """VOUT and the limiter's current, VOUT forced from 0 to SWEEP_TOP."""
        self.bench.simulate("sweep", "\n".join([
            "* forced VOUT",
            f".include {self.header}", f".include {self.opened}",
            "Xlimiter vout 0 kanrex_limiter",
            "Vforce vout 0 0",
            ".options num_threads=1",
            ".control",
            f"dc Vforce 0 {SWEEP_TOP} {SWEEP_STEP}",
            "let sunk = 0 - i(vforce)",
            "wrdata sweep.txt sunk",
            ".endc", ".end", ""]))
        sweep = np.loadtxt(self.folder / "sweep.txt", ndmin=2)
        return sweep[:, 0], sweep[:, 1]

    def margin(self, tag, vout_level, source_resistance):
        """Margin of the loop fed from a source at a level."""
        self.bench.simulate(f"force_{tag}", "\n".join([
            "* limiter current at the level",
            f".include {self.header}", f".include {self.opened}",
            "Xlimiter vout 0 kanrex_limiter",
            f"Vforce vout 0 {vout_level}",
            ".options num_threads=1",
            ".control", "op", f"wrdata force_{tag}.txt -i(vforce)", ".endc", ".end", ""]))
        limiter_current = float((self.folder / f"force_{tag}.txt").read_text().split()[-1])
        drive = limiter_current + vout_level / LOAD + vout_level / source_resistance
        self.bench.simulate(f"loop_{tag}", "\n".join([
            "* shunt loop, double injection at the shunt gate",
            f".include {self.header}", f".include {self.opened}",
            "Xlimiter vout 0 kanrex_limiter",
            f"Idrive 0 vout {drive:.9g}",
            f"Rsource vout 0 {source_resistance:g}",
            f"Rload vout 0 {LOAD:g}",
            f"Cload vout 0 {CLOAD:g}",
            ".options num_threads=1",
            ".control",
            "set filetype=binary",
            "op",
            f"wrdata op_{tag}.txt v(vout)",
            "alter @v.xlimiter.vloop[acmag]=1",
            "alter @i.xlimiter.iloop[acmag]=0",
            f"ac dec 20 {AC_START:g} 10g",
            "alter @v.xlimiter.vloop[acmag]=0",
            "alter @i.xlimiter.iloop[acmag]=1",
            f"ac dec 20 {AC_START:g} 10g",
            "let den = 2*(ac1.i(v.xlimiter.vloop)*v(xlimiter.sg) - ac1.v(xlimiter.sg)"
            "*i(v.xlimiter.vloop)) + ac1.v(xlimiter.sg) + i(v.xlimiter.vloop)",
            "let gain = (0-1)/(1-1/den)",
            f"write loop_{tag}.raw gain",
            ".endc", ".end", ""]))
        vout = float((self.folder / f"op_{tag}.txt").read_text().split()[-1])
        if abs(vout - vout_level) > OP_TOLERANCE:
            raise RunError(f"{tag}: operating point at {vout:.3f} V, not {vout_level} V")
        vectors = read_vectors(self.folder / f"loop_{tag}.raw", ["frequency", "gain"])
        margin, crossing, low = phase_margin(vectors["frequency"].real, vectors["gain"])
        self.report.write(f"{tag}: source {source_resistance:g} Ohm, VOUT {vout:.4f} V, "
                          f"limiter {limiter_current * 1e6:.3f} uA, gain {low:.3g} at "
                          f"{AC_START:g} Hz, worst crossover {crossing:.4g} Hz, "
                          f"margin {margin:.2f} deg\n")
        return margin


def main(arguments):
    if arguments:
        raise SystemExit(__doc__)
    loop = LoopBench()
    margins = []
    for source_resistance in SOURCE_RESISTANCES:
        tag = f"r{int(source_resistance / 1e3)}k"
        margins.append(loop.margin(tag, CLAMP_VOUT, source_resistance))
    figure("pm_deg", min(margins))

    knee = []
    for level in knee_levels(*loop.sweep()):
        tag = f"knee_{level * 1000:.0f}mv"
        try:
            knee.append(loop.margin(tag, level, CURRENT_FEED))
        except NoCrossing as error:
            loop.report.write(f"{tag}: no crossover, {error}\n")
    if not knee:
        raise RunError("no level across the knee has a loop gain above 1")
    figure("knee_pm_deg", min(knee))


if __name__ == "__main__":
    run_command(main)
