"""Command bench: phase margin of the limiter's shunt loop, broken at the shunt gate.

The loop is opened with a series voltage probe and a current injection at the gate
net `sg` (double injection), so the loading on both sides stays as it is. It is judged while
clamping at 1.9 V, and across the knee from a current feed. Where the limiter has a fast-path
enable `en` with two DC branches, each level is judged on both, with en held at the branch's
DC level through an inductor that the AC sweep does not see.
"""

import math
import re
import sys

import numpy as np

from .deck import Bench, RunError, figure
from .measure.raw import read_vectors

CLAMP_VOUT = 1.9
LOAD = 1e6
CLOAD = 20e-12
SOURCE_RESISTANCES = (5e3, 50e3, 1e12)
CURRENT_FEED = 1e12
OP_TOLERANCE = 0.02
AC_START = 1.0
HOLD_LIMIT = 1e-9
SAME_BRANCH = 1e-3

# every 10 mV across the knees of all corners, and every 1 mV where the shunt starts to conduct
KNEE_RANGE = (1.40, 1.80)
KNEE_STEP = 0.01
ONSET_CURRENTS = (0.3e-6, 30e-6)
SWEEP_TOP = 1.95
SWEEP_STEP = 0.001


def limiter_body(netlist):
    match = re.search(r"(?ims)^\.subckt\s+kanrex_limiter\b.*?^\.ends", netlist)
    if not match:
        raise RunError("no kanrex_limiter in the netlist")
    return match


def has_enable(netlist):
    """Whether the limiter has a node named en."""
    body = limiter_body(netlist).group(0)
    return any("en" in line.split()[1:-1] for line in body.lower().splitlines()
               if line[:1] in ("x", "m", "c", "r"))


def open_limiter(netlist):
    """The netlist with the probe and injection source placed at the shunt gate."""
    match = limiter_body(netlist)
    body = match.group(0)
    shunt = re.search(r"(?im)^(xshunt\s+)(\S+)\s+(sg)(\s)", body)
    if not shunt:
        raise RunError("no Xshunt with its gate on sg in kanrex_limiter")
    opened = body[:shunt.start(3)] + "sg_loop" + body[shunt.end(3):]
    opened = re.sub(r"(?im)^\.ends", "Vloop sg sg_loop dc 0 ac 0\nIloop 0 sg dc 0 ac 0\n.ends",
                    opened, count=1)
    return netlist[:match.start()] + opened + netlist[match.end():]


def hold_enable(opened):
    """The opened netlist with en held in DC through 1 GH, an open circuit in the sweep."""
    return re.sub(r"(?im)^\.ends", "Venhold en enhold dc {enhold}\nLenhold enhold GND 1e9\n.ends",
                  opened, count=1)


def phase_margin(frequency, gain):
    """Worst margin over every unity crossing, with that crossing and the gain at the start.

    Near the knee the gain can peak above 1 from below, or fall through 1 and rise again, so
    every crossing is judged.
    """
    magnitude = np.abs(gain)
    if np.max(magnitude) <= 1.0:
        raise RunError(f"loop gain stays below 1 (at most {np.max(magnitude):.3g})")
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


class Sweep:
    """Forced VOUT swept up from 0 and back down: VOUT, sunk current and en if there is one.

    Each sweep starts from the solution before, so with an enable that has hysteresis each
    follows one branch. Below about 1.2 V en can sit high with no current behind it, so the
    thresholds are the last rise on the way up and the first fall on the way down.
    """

    def __init__(self, up, down):
        self.up, self.down = up, down
        self.enabled = up.shape[1] > 2

    def levels(self):
        """The knee's grid, on the sweep's points, with the onset on the upward branch added."""
        coarse = np.arange(KNEE_RANGE[0], KNEE_RANGE[1] + KNEE_STEP / 2, KNEE_STEP)
        vout, current = self.up[:, 0], self.up[:, 1]
        onset = vout[(current >= ONSET_CURRENTS[0]) & (current <= ONSET_CURRENTS[1])
                     & (vout >= KNEE_RANGE[0]) & (vout <= KNEE_RANGE[1])]
        return sorted({round(float(level), 3) for level in np.concatenate((coarse, onset))})

    @staticmethod
    def high(sweep):
        return sweep[:, 2] > sweep[:, 0] / 2

    def rise(self):
        high = self.high(self.up)
        low = np.nonzero(~high)[0]
        if low.size == 0 or low[-1] + 1 >= len(high):
            return None
        return float(self.up[low[-1] + 1, 0])

    def fall(self):
        low = np.nonzero(~self.high(self.down))[0]
        return float(self.down[low[0], 0]) if low.size else None

    def enable(self, branch, level):
        sweep = self.up if branch == "up" else self.down
        index = int(np.argmin(np.abs(sweep[:, 0] - level)))
        if abs(sweep[index, 0] - level) > 1e-6:
            raise RunError(f"{level} V is not a point of the sweep")
        return float(sweep[index, 2])


class LoopBench:
    def __init__(self):
        self.bench = Bench("loop")
        self.folder, self.header = self.bench.folder, self.bench.header
        netlist = self.bench.netlist.read_text()
        self.enabled = has_enable(netlist)
        opened = open_limiter(netlist)
        self.opened = self.folder / "limiter_opened.spice"
        self.opened.write_text(opened)
        self.held = self.folder / "limiter_held.spice"
        if self.enabled:
            self.held.write_text(hold_enable(opened))
        self.report = open(self.folder / "loop.txt", "w")

    def sweep(self):
        """Forced VOUT from 0 to SWEEP_TOP and back."""
        saved = "sunk v(xlimiter.en)" if self.enabled else "sunk"
        self.bench.simulate("sweep", "\n".join([
            "* forced VOUT up and down",
            f".include {self.header}", f".include {self.opened}",
            "Xlimiter vout 0 kanrex_limiter",
            "Vforce vout 0 0",
            ".options num_threads=1",
            ".control",
            f"dc Vforce 0 {SWEEP_TOP} {SWEEP_STEP}",
            "let sunk = 0 - i(vforce)",
            f"wrdata sweep_up.txt {saved}",
            f"dc Vforce {SWEEP_TOP} 0 {-SWEEP_STEP}",
            "let sunk = 0 - i(vforce)",
            f"wrdata sweep_down.txt {saved}",
            ".endc", ".end", ""]))
        # wrdata repeats the sweep variable before each vector
        columns = [0, 1, 3] if self.enabled else [0, 1]
        return Sweep(*(np.loadtxt(self.folder / f"sweep_{way}.txt", ndmin=2)[:, columns]
                       for way in ("up", "down")))

    def margin(self, tag, vout_level, source_resistance, enable=None):
        """Margin of the loop fed from a source, with en held at a branch's level if given."""
        netlist = self.opened if enable is None else self.held
        held = [] if enable is None else [f".param enhold={enable:.9g}"]
        self.bench.simulate(f"force_{tag}", "\n".join([
            "* limiter current at the level",
            f".include {self.header}", *held, f".include {netlist}",
            "Xlimiter vout 0 kanrex_limiter",
            f"Vforce vout 0 {vout_level}",
            ".options num_threads=1",
            ".control", "op", f"wrdata force_{tag}.txt -i(vforce)", ".endc", ".end", ""]))
        shunt_current = float((self.folder / f"force_{tag}.txt").read_text().split()[-1])
        drive = shunt_current + vout_level / LOAD + vout_level / source_resistance
        saved = "v(vout)" + ("" if enable is None else " i(v.xlimiter.venhold)")
        self.bench.simulate(f"loop_{tag}", "\n".join([
            "* shunt loop, double injection at the shunt gate",
            f".include {self.header}", *held, f".include {netlist}",
            "Xlimiter vout 0 kanrex_limiter",
            f"Idrive 0 vout {drive:.9g}",
            f"Rsource vout 0 {source_resistance:g}",
            f"Rload vout 0 {LOAD:g}",
            f"Cload vout 0 {CLOAD:g}",
            ".options num_threads=1",
            ".control",
            "set filetype=binary",
            "op",
            f"wrdata op_{tag}.txt {saved}",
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
        values = (self.folder / f"op_{tag}.txt").read_text().split()
        vout = float(values[1])
        if abs(vout - vout_level) > OP_TOLERANCE:
            raise RunError(f"{tag}: operating point at {vout:.3f} V, not {vout_level} V")
        note = ""
        if enable is not None:
            hold = float(values[3])
            # the current-fed point has the forced sweep's DC solution, so the hold carries nothing
            if abs(hold) > HOLD_LIMIT:
                raise RunError(f"{tag}: holding en at {enable:.4f} V takes {hold * 1e9:.3g} nA, "
                               "so the point is not on the swept branch")
            note = f", en {enable:.4f} V held by {hold * 1e12:.3g} pA"
        vectors = read_vectors(self.folder / f"loop_{tag}.raw", ["frequency", "gain"])
        margin, crossing, low = phase_margin(vectors["frequency"].real, vectors["gain"])
        self.report.write(f"{tag}: source {source_resistance:g} Ohm, VOUT {vout:.4f} V{note}, "
                          f"shunt {shunt_current * 1e6:.3f} uA, gain {low:.3g} at "
                          f"{AC_START:g} Hz, worst crossover {crossing:.4g} Hz, "
                          f"margin {margin:.2f} deg\n")
        return margin


def main():
    loop = LoopBench()
    margins = []
    for source_resistance in SOURCE_RESISTANCES:
        tag = f"r{int(source_resistance / 1e3)}k"
        margins.append(loop.margin(tag, CLAMP_VOUT, source_resistance))
    figure("pm_deg", min(margins))

    sweep = loop.sweep()
    if sweep.enabled:
        rise, fall = sweep.rise(), sweep.fall()
        if rise is None or fall is None:
            raise RunError(f"en does not switch over 0 to {SWEEP_TOP} V (rises at {rise}, "
                           f"falls at {fall})")
        figure("en_rise_v", rise)
        figure("en_fall_v", fall)

    # each level on both branches of the enable, once where they meet
    knee = []
    for level in sweep.levels():
        branches = {"up": None}
        if sweep.enabled:
            branches = {branch: sweep.enable(branch, level) for branch in ("up", "down")}
            if abs(branches["up"] - branches["down"]) < SAME_BRANCH:
                del branches["down"]
        for branch, enable in branches.items():
            tag = f"knee_{level * 1000:.0f}mv_{branch}"
            try:
                knee.append(loop.margin(tag, level, CURRENT_FEED, enable))
            except RunError as error:
                # a loop whose gain never reaches 1 cannot ring
                if "stays below 1" not in str(error):
                    raise
                loop.report.write(f"{tag}: no crossover, {error}\n")
    if not knee:
        raise RunError("no level across the knee has a loop gain above 1")
    figure("knee_pm_deg", min(knee))


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
