"""Command benches that search the macro's operating points at the corner signoff sets.

python3 -m kanrex.search main | sens BAND | pce | yield | s11 [BAND, else SIGNOFF_BAND]
"""

import math

from .deck import BANDS, VOUT_TOLERANCE, Bench, RunError, figure, run_command, scale_rails, signoff_band
from .measure import rf
from .measure.search import crossing, parabola_peak

RLOAD = 100e3
FIRST_DURATION = 3.0e-6
NEXT_DURATION = 1.5e-6
CONFIRM_DURATION = 2.5e-6
CONTINUATIONS = 5
LONGEST_CONTINUATION = 8e-6
GUIDE_TOLERANCE = 0.5e-6
REFINEMENTS = 3
REFINED = 0.1
PAV_RANGE = (-30.0, 3.0)
VOUT_RANGE = (0.05, 1.9)
BELOW_KNEE = 1.5
S11_VOUT_TOLERANCE = 20e-3
RATIO_GUESS_DB = -2.5
FREE_WINDOW = 0.5e-6
KNEE_VOUT = 1.4
KNEE_WINDOW = 1.5e-6


TUNED_VG = 1.4


def start_nodes(vout, tuned_vg):
    """Rails of a fresh run, split evenly over the three stages.

    At 433 MHz VG starts near its level at the 1 V point, as in a macro that is already tuned.
    From a cold VG a held run at ss_0c ends before the bank retunes and looks settled, because
    nothing has moved. A cold VG is what the coldstart bench starts from.
    """
    nodes = {"vout": vout, "xdut.v1": vout / 3, "xdut.v2": 2 * vout / 3}
    if tuned_vg:
        nodes["xdut.xbank.vg"] = TUNED_VG
    return nodes


def settled_run(bench, band, pav_dbm, duration, hold=None, nodes=None, window=None):
    """A run, continued from its own end until it is judged settled.

    Held runs only guide a search, so they are judged against GUIDE_TOLERANCE. Every
    figure that a row judges comes from a free-running run held to 2 mV at VOUT.
    """
    extra = ({"hold_tolerance": GUIDE_TOLERANCE} if hold is not None
             else {"vout_tolerance": VOUT_TOLERANCE})
    result = bench.run(band, pav_dbm, duration, hold=hold, nodes=nodes, window=window, **extra)
    next_duration = NEXT_DURATION + (window or 0)
    if window:
        next_duration = max(next_duration, 2 * window + FREE_WINDOW)
    for _ in range(CONTINUATIONS):
        if result.settled:
            return result
        result = bench.run(band, pav_dbm, next_duration, hold=hold, nodes=result.nodes,
                           window=window, **extra)
        if hold is None:
            # A continuation restarts the RF from rest, which dips VOUT by about 2 mV at ss_0c;
            # the next one runs twice as long (up to LONGEST_CONTINUATION), so that its windows
            # sit past the dip's recovery.
            next_duration = min(2 * next_duration, LONGEST_CONTINUATION)
    if not result.settled:
        raise RunError(f"{result.name} has not settled: {result.remaining:.3g} still to come")
    return result


def bounded(value, limits, what):
    if not limits[0] <= value <= limits[1]:
        raise RunError(f"search left its range: {what} {value:.3f}, allowed {limits}")
    return value


def held(bench, band, pav_dbm, vout, nodes=None):
    bounded(pav_dbm, PAV_RANGE, "available power (dBm)")
    bounded(vout, VOUT_RANGE, "held VOUT (V)")
    if nodes is None:
        start = start_nodes(vout, band == 0)
        return settled_run(bench, band, pav_dbm, FIRST_DURATION, vout, start)
    return settled_run(bench, band, pav_dbm, NEXT_DURATION, vout, scale_rails(nodes, vout))


def free(bench, band, pav_dbm, vout, nodes):
    """A free-running run into the load.

    Near the limiter's knee VOUT moves with the limiter's slow bias nodes, so a point expected
    there is judged over longer windows (same tolerance), and its run is long enough for two.
    """
    bounded(pav_dbm, PAV_RANGE, "available power (dBm)")
    window = KNEE_WINDOW if vout > KNEE_VOUT else FREE_WINDOW
    duration = max(CONFIRM_DURATION, 2 * window + FREE_WINDOW)
    return settled_run(bench, band, pav_dbm, duration, None, scale_rails(nodes, vout),
                       window=window)


def ratio_at(first, second, vout):
    """Delivered over available power at a VOUT, linear between two held runs.

    Outside the two runs the nearer run's ratio is kept. At ss_0c the ratio moves by several
    dB between 1 V and 1.3 V, and a straight extrapolation to the knee gave more delivered
    than available power.
    """
    if abs(second.vout - first.vout) < 1e-6:
        return second.ratio_db
    slope = (second.ratio_db - first.ratio_db) / (second.vout - first.vout)
    low, high = sorted((first.vout, second.vout))
    return second.ratio_db + slope * (min(max(vout, low), high) - second.vout)


def load_line(first, second, rload, delivered_w):
    """VOUT where two held points, scaled to one delivered power, meet the load."""
    points = [(run.vout, run.output_current(rload) * delivered_w / run.delivered_w
               - run.vout / rload) for run in (first, second)]
    return crossing(points)


def second_hold(first, delivered_w):
    """VOUT for a search's second held run: where the first run's PCE at delivered_w meets the load."""
    efficiency = first.vout * first.output_current(RLOAD) / first.delivered_w
    expected = math.sqrt(max(efficiency, 0.01) * delivered_w * RLOAD)
    expected = min(expected, BELOW_KNEE)
    return expected if abs(expected - first.vout) > 0.02 else first.vout + 0.05


def operating_point(bench, band, target_pin_dbm, vout_guess=1.0, nodes=None,
                    ratio_guess_db=RATIO_GUESS_DB):
    """Free-running VOUT into the load at a delivered power: two held runs, a confirmation."""
    first = held(bench, band, target_pin_dbm - ratio_guess_db, vout_guess, nodes=nodes)
    pav = target_pin_dbm - first.ratio_db
    second = held(bench, band, pav, second_hold(first, rf.watts(pav + first.ratio_db)),
                  first.nodes)
    vout = second.vout
    for _ in range(3):
        pav = target_pin_dbm - ratio_at(first, second, vout)
        vout = load_line(first, second, RLOAD, rf.watts(pav + ratio_at(first, second, vout)))
    nearest = min((first, second), key=lambda run: abs(run.vout - vout))
    confirm = free(bench, band, pav, vout, nearest.nodes)
    if abs(confirm.pin_dbm - target_pin_dbm) > 0.1:
        offset = target_pin_dbm - confirm.pin_dbm
        pav += offset
        confirm = free(bench, band, pav, (confirm.vout + confirm.remaining) * 10 ** (offset / 20),
                       confirm.nodes)
    return confirm


def at_delivered(bench, band, target_pin_dbm, nodes=None, ratio_guess_db=RATIO_GUESS_DB,
                 vout_guess=1.0):
    """VOUT at a delivered power, corrected as sqrt(P) for the last small offset."""
    confirm = operating_point(bench, band, target_pin_dbm=target_pin_dbm, vout_guess=vout_guess,
                              nodes=nodes, ratio_guess_db=ratio_guess_db)
    final = confirm.vout + confirm.remaining
    corrected = final * 10 ** ((target_pin_dbm - confirm.pin_dbm) / 20)
    return confirm, corrected


def main_bench():
    bench = Bench("main")
    confirm, vout = at_delivered(bench, 0, -13.0)
    figure("vout_v", vout)
    figure("pin_dbm", confirm.pin_dbm)
    figure("pav_dbm", confirm.pav_dbm)


# At -12 dBm delivered the samples end near 1.53 V, by the limiter's knee, from about -9.25 dBm
# available. Starting the held runs there, and not at 1.0 V with the general guess, saves one
# held run of each sample. The first held run is placed at that available power, because near
# the knee the delivered over available ratio moves with the available power as much as with
# VOUT: from -8.8 dBm the two held runs sat 0.45 dB apart, the ratio between them was
# interpolated across both causes, and the confirming run landed 0.2 dB off and was repeated.
YIELD_VOUT_GUESS = 1.55
YIELD_RATIO_GUESS_DB = -2.75


def yield_bench():
    bench = Bench("yield433")
    confirm, vout = at_delivered(bench, 0, -12.0, vout_guess=YIELD_VOUT_GUESS,
                                 ratio_guess_db=YIELD_RATIO_GUESS_DB)
    figure("vout_v", vout)
    figure("pin_dbm", confirm.pin_dbm)


def sens_bench(band):
    bench = Bench(f"sens{int(BANDS[band] / 1e6)}")
    target = 1.0
    first = held(bench, band, -13.0 if band == 0 else -11.0, target)
    needed = target / RLOAD

    def excess(result):
        return result.output_current(RLOAD) - needed

    step = 10 * math.log10(needed / max(first.output_current(RLOAD), needed / 8))
    step = max(min(step, 6.0), -6.0)
    if abs(step) < 0.3:
        step = 0.3 if excess(first) < 0 else -0.3
    runs = [first, held(bench, band, first.pav_dbm + step, target, first.nodes)]
    pav = crossing([(run.pav_dbm, excess(run)) for run in runs])
    for _ in range(REFINEMENTS):
        nearest = min(runs, key=lambda run: abs(run.pav_dbm - pav))
        runs.append(held(bench, band, pav, target, nearest.nodes))
        if abs(excess(runs[-1])) < REFINED * needed:
            break
        pav = crossing([(run.pav_dbm, excess(run)) for run in runs])
    nearest = min(runs, key=lambda run: abs(run.pav_dbm - pav))
    confirm = free(bench, band, pav, target, nearest.nodes)
    final = confirm.vout + confirm.remaining
    shift = 20 * math.log10(target / final)
    if abs(shift) > 0.25:
        confirm = free(bench, band, pav + shift, target, confirm.nodes)
        final = confirm.vout + confirm.remaining
        shift = 20 * math.log10(target / final)
    if abs(shift) > 0.5:
        raise RunError(f"confirmation ended at {final:.3f} V, outside the 0.5 dB search step")
    figure("pin_dbm", confirm.pin_dbm + shift)
    figure("pav_dbm", confirm.pav_dbm + shift)
    figure("vout_v", final)


PCE_START_DBM = -14.0
PCE_STEP_DB = 1.0
PCE_POINTS = 6


def pce_bench():
    """Free-running points into the load, stepped until PCE falls on both sides of the best.

    The first two points sit at PCE_START_DBM and one step below. Each further point goes one
    step beyond the grid's edge on the side of the best point, until that point has a lower
    neighbour on both sides. A point above the first one sits near the limiter's knee and gets
    the longer settling windows of free().
    """
    bench = Bench("pce433")
    points = []
    carried = {"nodes": None, "ratio": RATIO_GUESS_DB}

    def measure(target):
        confirm, vout = at_delivered(bench, 0, target, nodes=carried["nodes"],
                                     ratio_guess_db=carried["ratio"])
        efficiency = 100 * rf.pce(vout, RLOAD, rf.watts(target))
        bench.note(f"  {target:.1f} dBm delivered: {vout:.4f} V, PCE {efficiency:.2f} %")
        points.append((target, efficiency))
        points.sort()
        carried["nodes"] = confirm.nodes
        carried["ratio"] = confirm.ratio_db

    measure(PCE_START_DBM)
    measure(PCE_START_DBM - PCE_STEP_DB)
    while True:
        best = max(range(len(points)), key=lambda index: points[index][1])
        if 0 < best < len(points) - 1:
            break
        if len(points) == PCE_POINTS:
            raise RunError(f"PCE still rises at the grid's edge after {PCE_POINTS} points: "
                           + ", ".join(f"{pin:.1f} dBm {pce:.2f}%" for pin, pce in points))
        edge = points[best][0]
        measure(edge - PCE_STEP_DB if best == 0 else edge + PCE_STEP_DB)
    pin, fitted = parabola_peak(points[best - 1:best + 2])
    figure("peak_pct", points[best][1])
    figure("peak_pin_dbm", points[best][0])
    figure("below_pct", points[best - 1][1])
    figure("above_pct", points[best + 1][1])
    figure("fit_pct", fitted)
    figure("fit_pin_dbm", pin)


S11_PAV_DBM = -15.0
S11_VOUT_GUESS = 0.6


def s11_bench(band):
    """Reflection at -15 dBm available, from a held run on the 100 kOhm load line.

    S11 is a stretch row that gates nothing. Its free runs were continued up to 8 us at a time
    while the bias nodes crept at low swing, and the slowest (ss_0c, 915 MHz) took 757 s and
    ended the CI run. Held runs are continued 1.5 us at a time. The holding current is zero on
    the load line, so its secant over the held runs places VOUT, and the figure comes from the
    held run that lies within 20 mV of the crossing.
    """
    bench = Bench(f"s11_{band}")
    first = held(bench, band, S11_PAV_DBM, S11_VOUT_GUESS)
    second_vout = max(second_hold(first, first.delivered_w), VOUT_RANGE[0])
    runs = [first, held(bench, band, S11_PAV_DBM, second_vout, first.nodes)]
    for _ in range(REFINEMENTS + 1):
        # A macro that gives next to nothing at this power has its load line near 0 V, where
        # the delivered power hardly moves with VOUT (0.007 dB between 0.6 and 0.08 V at
        # ss_0c, 433 MHz), so it is read at the lowest VOUT a held run may take.
        vout = max(crossing([(run.vout, run.hold_a) for run in runs]), VOUT_RANGE[0])
        nearest = min(runs, key=lambda run: abs(run.vout - vout))
        if abs(nearest.vout - vout) <= S11_VOUT_TOLERANCE:
            break
        runs.append(held(bench, band, S11_PAV_DBM, vout, nearest.nodes))
    else:
        raise RunError(f"no held run within {1e3 * S11_VOUT_TOLERANCE:.0f} mV of the load line "
                       f"(nearest {nearest.vout:.3f} V against {vout:.3f} V)")
    bench.note(f"load line at {vout:.4f} V, read from the held run at {nearest.vout:.4f} V")
    figure("s11_db", rf.s11_db(nearest.port_w, nearest.available_w))
    figure("pin_dbm", nearest.pin_dbm)
    figure("vout_v", nearest.vout)


def main(arguments):
    kind = arguments[0] if arguments else ""
    if kind == "main":
        main_bench()
    elif kind == "sens":
        sens_bench(int(arguments[1]))
    elif kind == "pce":
        pce_bench()
    elif kind == "yield":
        yield_bench()
    elif kind == "s11":
        s11_bench(signoff_band(arguments[1] if len(arguments) > 1 else None, __doc__))
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    run_command(main)
