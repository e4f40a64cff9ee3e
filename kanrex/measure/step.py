"""Overshoot and ring decay of a settled output after a small step of its drive."""

from dataclasses import dataclass

import numpy as np

from . import settle
from .rf import MeasureError

OVERSHOOT_LIMIT_PCT = 25.0
PEAK_RATIO_LIMIT = 1.0 / 18.0


@dataclass
class StepResponse:
    before: float
    after: float
    overshoot: float
    peak_ratio: float
    lobes: list
    resolution: float

    @property
    def change(self):
        return self.after - self.before

    @property
    def resolved(self):
        """Whether the settled change is large enough to scale the overshoot by."""
        return abs(self.change) > self.resolution

    @property
    def overshoot_pct(self):
        return 100.0 * self.overshoot / abs(self.change) if self.resolved else None

    @property
    def ring_index(self):
        """At most 1 when either the overshoot or the decay a period is within its limit.

        A clamped output moves far less than its ring, and then only the decay is judged.
        """
        decay = self.peak_ratio / PEAK_RATIO_LIMIT
        if not self.resolved:
            return decay
        return min(self.overshoot_pct / OVERSHOOT_LIMIT_PCT, decay)


def period_means(time, signal, period, start, stop):
    """One-period running mean on a grid of one point a period, from start to stop.

    The mean removes the RF ripple and the step-to-step ring of trapezoidal integration.
    """
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    grid = np.arange(start, stop + period / 2, period)
    grid = grid[grid <= stop]
    means = (np.interp(grid, time, integral) - np.interp(grid - period, time, integral)) / period
    return grid, means


def lobes(deviation, band):
    """Peak of each excursion, as (index, value) in time order.

    A lobe ends only where the signal passes the band on the other side, so that small
    wiggles about the final level do not split it.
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


def judge(time, signal, period, step_time, window, tolerance, band_fraction=0.02):
    """Step response of a signal that is settled before step_time and again at the end.

    Each level comes from the settling judge over two windows before the step and two at the
    end of the run, and both must be settled to `tolerance`. Overshoot is the largest
    excursion past the new level in the direction of the change, and it is scaled by the
    change only where the change exceeds twice the tolerance. A first lobe on the near side
    of the new level is the approach to it; the lobes after it are the ring. The peak ratio
    is the largest ratio of a ring peak to the one of the same sign a period before it, over
    lobes beyond band_fraction of the largest excursion. Where the ring holds no such pair,
    the ratio is bounded by the band over the first ring peak.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 16:
        raise MeasureError("time and signal differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("time or signal holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not time[0] < step_time < time[-1]:
        raise MeasureError(f"step at {step_time:.3g} s lies outside the run")
    if time[-1] - step_time < 2 * window + period:
        raise MeasureError("run ends less than two settling windows after the step")

    ahead = time <= step_time
    judged = settle.judge(time[ahead], signal[ahead], period, window, tolerance)
    if not judged.settled:
        raise MeasureError(f"not settled before the step: {judged.remaining:.3g} still to come")
    before = judged.final
    judged = settle.judge(time, signal, period, window, tolerance)
    if not judged.settled:
        raise MeasureError(f"not settled after the step: {judged.remaining:.3g} still to come")
    after = judged.final

    _, means = period_means(time, signal, period, step_time + period, time[-1])
    deviation = (means - after) * (-1.0 if after < before else 1.0)
    largest = float(np.max(np.abs(deviation)))
    if largest <= 1e-3 * tolerance:
        raise MeasureError("the step did not move the signal")
    band = band_fraction * largest
    found = lobes(deviation, band)
    ring = found[1:] if found and found[0][1] < 0 else found
    overshoot = max(float(np.max(deviation)), 0.0)
    ratios = [abs(later[1]) / abs(earlier[1]) for earlier, later in zip(ring, ring[2:])]
    if ratios:
        ratio = max(ratios)
    elif ring:
        ratio = band / abs(ring[0][1])
    else:
        ratio = 0.0
    return StepResponse(before, after, overshoot, ratio, ring, 2 * tolerance)
