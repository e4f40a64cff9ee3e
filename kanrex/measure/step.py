"""Damping of a loop from the ring of its settled output after a load step."""

from dataclasses import dataclass

import numpy as np

from . import settle
from .rf import MeasureError

# A 0.2 mV error in either level moves the ratio by about 0.01 at the smallest excursion read.
SETTLE_TOLERANCE = 0.2e-3
MIN_EXCURSION = 20e-3
BAND_FRACTION = 0.02
MIN_POINTS_PER_PERIOD = 8


@dataclass
class StepResponse:
    before: float
    after: float
    excursion: float
    undershoot: float

    @property
    def ratio(self):
        return abs(self.undershoot) / abs(self.excursion)


def period_means(time, signal, period, start, stop):
    """One-period running mean, sampled once a period from start to stop.

    The mean removes the RF ripple and the step-to-step ring of trapezoidal integration.
    """
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    grid = np.arange(start, stop + period / 2, period)
    grid = grid[grid <= stop]
    return (np.interp(grid, time, integral) - np.interp(grid - period, time, integral)) / period


def lobes(deviation, band):
    """Peak of each excursion, as (index, value) in time order.

    A lobe ends only where the deviation passes the band on the other side, so small wiggles
    about the final level do not split it.
    """
    found = []
    sign = 0.0
    peak = 0
    for index, value in enumerate(deviation):
        if sign == 0.0:
            if abs(value) > band:
                sign, peak = np.sign(value), index
        elif value * sign < -band:
            found.append((peak, float(deviation[peak])))
            sign, peak = -sign, index
        elif value * sign > deviation[peak] * sign:
            peak = index
    if sign != 0.0:
        found.append((peak, float(deviation[peak])))
    return found


def _check(time, signal, period, step_time, window):
    if time.ndim != 1 or time.shape != signal.shape or time.size < 16:
        raise MeasureError("time and signal differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("time or signal holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    per_period = time.size * period / (time[-1] - time[0]) if time[-1] > time[0] else 0.0
    if per_period < MIN_POINTS_PER_PERIOD:
        raise MeasureError(f"{per_period:.1f} points a period is too coarse")
    if not time[0] < step_time < time[-1]:
        raise MeasureError(f"step at {step_time:.3g} s lies outside the run")
    if step_time - time[0] < 2 * window + period:
        raise MeasureError("step comes less than two settling windows after the start")
    if time[-1] - step_time < 2 * window - period:
        raise MeasureError("run ends less than two settling windows after the step")


def judge(time, signal, period, step_time, window, tolerance=SETTLE_TOLERANCE):
    """Ring of a signal that is settled before step_time and again at the end of the run.

    Both levels come from the settling judge. From the step on, the one-period means are
    taken against the final level. The first excursion is the first lobe of that deviation
    and the undershoot is the next lobe on the other side of the final level, or zero where
    the deviation never passes it by more than 2% of the first excursion.

    A signal that starts on one side of its final level and passes it to the other side has
    its first excursion past the final level, as the overshoot of a step response. Where that
    lobe is under 20 mV, the approach from the old level is taken as the first excursion,
    as in a first-order response.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    _check(time, signal, period, step_time, window)

    ahead = time <= step_time
    judged = settle.judge(time[ahead], signal[ahead], period, window, tolerance)
    if not judged.settled:
        raise MeasureError(
            f"not settled before the step: {1e3 * judged.remaining:.3g} mV still to come")
    before = judged.final
    judged = settle.judge(time, signal, period, window, tolerance)
    if not judged.settled:
        raise MeasureError(
            f"not settled at the end of the run: {1e3 * judged.remaining:.3g} mV still to come")
    after = judged.final

    means = period_means(time, signal, period, step_time + period, time[-1])
    deviation = means - after
    start = before - after
    largest = float(np.max(np.abs(deviation)))
    band = BAND_FRACTION * largest
    found = lobes(deviation, band)
    if not found:
        raise MeasureError("the step did not move the signal")

    # approach from the old level
    first = found[0]
    approach = abs(start) > band and first[1] * start > 0
    if approach and len(found) > 1 and abs(found[1][1]) >= MIN_EXCURSION:
        first = found[1]
    if abs(first[1]) < MIN_EXCURSION:
        raise MeasureError(
            f"first excursion of {1e3 * first[1]:.3g} mV is under {1e3 * MIN_EXCURSION:.0f} mV, "
            "too small to read the loop")

    index, excursion = first
    later = lobes(deviation[index:], BAND_FRACTION * abs(excursion))
    undershoot = later[1][1] if len(later) > 1 else 0.0
    return StepResponse(before, after, excursion, undershoot)
