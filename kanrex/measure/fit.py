"""Equations of the macro's DC equivalent circuit, their fit, and the figures read from them.

The same equations are in model/kanrex.va. Powers are in W, voltages in V, currents in A.
"""

import math
from dataclasses import asdict, dataclass, fields

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
REFERENCE_PEAK = 0.3
LIMITER_I0 = 1e-6
RLOAD = 100e3
SENS_VOUT = 1.0
PCE_THRESHOLD = 0.25
CURRENT_FLOOR = 2e-6
SMOOTH_CURRENT = 1e-9
BAND_FREQUENCY = {0: 433e6, 1: 915e6}
EXPONENT_LIMIT = 10.0


class FitError(Exception):
    pass


@dataclass
class BandParameters:
    rin: float
    a: float
    pump: float
    vd: float
    r0: float
    k: float
    vx: float


@dataclass
class OutputParameters:
    vk: float
    n: float
    gq: float


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_CHARGE * (temperature_c + 273.15)


def input_resistance(band, peak):
    return band.rin * (REFERENCE_PEAK / peak) ** band.a


def open_circuit(band, peak):
    return 3.0 * (2.0 * peak - band.vd)


def output_resistance(band, peak, frequency, band_frequency):
    return band.r0 * (REFERENCE_PEAK / peak) ** band.k * band_frequency / frequency


def explim(argument):
    """exp, continued by its tangent above EXPONENT_LIMIT as in the Verilog-A model."""
    argument = np.asarray(argument, dtype=float)
    clipped = np.minimum(argument, EXPONENT_LIMIT)
    return np.exp(clipped) * (1.0 + argument - clipped)


def core_current(band, peak, vout, frequency, band_frequency):
    """Charge-pump current: exponential in the headroom, with slope 1/Rout at open circuit."""
    rout = output_resistance(band, peak, frequency, band_frequency)
    headroom = open_circuit(band, peak) - vout
    return band.vx / rout * (explim(headroom / band.vx) - 1.0)


def forward(current):
    """The core current where it flows out, smoothed through zero."""
    return 0.5 * (current + np.sqrt(current * current + SMOOTH_CURRENT ** 2))


def delivered(band, peak, vout, frequency, band_frequency):
    """Power at the pins: the shunt loss and the pump's share, pump * Vp per unit of core current."""
    current = forward(core_current(band, peak, vout, frequency, band_frequency))
    return peak * peak / (2.0 * input_resistance(band, peak)) + band.pump * peak * current


def limiter_current(output, vout, temperature_c):
    exponent = (vout - output.vk) / (output.n * thermal_voltage(temperature_c))
    return LIMITER_I0 * explim(exponent)


def quiescent_current(output, vout):
    return output.gq * vout


def pin_peak(band, power, vout, frequency, band_frequency):
    """Swing at the pins that takes a delivered power, by bisection (delivered rises with swing)."""
    low, high = 0.0, 0.05
    while delivered(band, high, vout, frequency, band_frequency) < power:
        high *= 2.0
        if high > 50.0:
            raise FitError(f"no swing takes {power:.3g} W")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if delivered(band, middle, vout, frequency, band_frequency) < power:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def output_current(band, output, power, vout, frequency, band_frequency, temperature_c):
    peak = pin_peak(band, power, vout, frequency, band_frequency)
    return (core_current(band, peak, vout, frequency, band_frequency)
            - limiter_current(output, vout, temperature_c) - quiescent_current(output, vout))


def free_vout(band, output, power, rload, frequency, band_frequency, temperature_c):
    """VOUT where the output current meets the load, by bisection."""
    def excess(vout):
        return output_current(band, output, power, vout, frequency, band_frequency,
                              temperature_c) - vout / rload

    low, high = 0.0, 3.0
    if excess(low) <= 0:
        return 0.0
    if excess(high) > 0:
        raise FitError(f"VOUT above {high} V at {power:.3g} W")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def swing_for(band, output, vout, current, frequency, band_frequency, temperature_c):
    """Pin swing at which the output current at a held VOUT is `current`, by bisection."""
    def excess(peak):
        return (core_current(band, peak, vout, frequency, band_frequency)
                - limiter_current(output, vout, temperature_c)
                - quiescent_current(output, vout) - current)

    low, high = 0.01, 2.0
    if excess(low) > 0 or excess(high) < 0:
        raise FitError(f"no swing gives {current:.3g} A at {vout} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def output_conductance(band, output, power, vout, frequency, band_frequency, temperature_c,
                       step=1e-3):
    """-dI/dVOUT of the output current at a fixed delivered power."""
    def current(level):
        return output_current(band, output, power, level, frequency, band_frequency,
                              temperature_c)
    return (current(vout - step) - current(vout + step)) / (2.0 * step)


# data checks

def checked(columns, names, least):
    arrays = []
    for name in names:
        if name not in columns:
            raise FitError(f"column {name} is missing")
        array = np.asarray(columns[name], dtype=float)
        if array.ndim != 1:
            raise FitError(f"column {name} is not a list of numbers")
        arrays.append(array)
    lengths = {array.size for array in arrays}
    if len(lengths) != 1:
        raise FitError(f"columns differ in length: {sorted(lengths)}")
    if arrays[0].size < least:
        raise FitError(f"{arrays[0].size} points, {least} needed")
    for name, array in zip(names, arrays):
        if not np.all(np.isfinite(array)):
            raise FitError(f"column {name} holds a value that is not finite")
    return arrays


# limiter and quiescent current

LIMITER_WINDOW = (0.3e-6, 300e-6)
INPUT_EXPONENT = (-5.0, 10.0)


def fit_limiter(columns, temperature_c):
    """Knee and slope of the limiter's exponential, fitted in log current over LIMITER_WINDOW.

    Only the top branch counts: the points above the last one under the window. Some limiters
    draw a small hump of current at low VOUT that is no part of the knee.
    """
    vout, current = checked(columns, ["vout", "current"], 3)
    if np.any(np.diff(vout) <= 0):
        raise FitError("limiter sweep is not in rising VOUT")
    under = np.nonzero(current < LIMITER_WINDOW[0])[0]
    top = np.arange(vout.size) > (under[-1] if under.size else -1)
    inside = top & (current <= LIMITER_WINDOW[1])
    if np.count_nonzero(inside) < 3:
        raise FitError("fewer than three limiter points inside the fitted current window")
    slope, intercept = np.polyfit(vout[inside], np.log(current[inside] / LIMITER_I0), 1)
    if not slope > 0:
        raise FitError("limiter current does not rise with VOUT")
    return -intercept / slope, 1.0 / (slope * thermal_voltage(temperature_c))


def fit_quiescent(idle, limiter):
    """Conductance of the idle blocks through the origin: the macro's idle current less the
    limiter's own sweep, at the idle levels where the limiter draws under 1 uA."""
    vout, current = checked(idle, ["vout", "current"], 1)
    sweep_vout, sweep_current = checked(limiter, ["vout", "current"], 3)
    alone = np.interp(vout, sweep_vout, sweep_current)
    kept = alone < 1e-6
    if not np.any(kept):
        raise FitError("no idle level sits below the limiter's knee")
    rest = current[kept] - alone[kept]
    return float(np.dot(vout[kept], rest) / np.dot(vout[kept], vout[kept]))


# core

def _solve(design, target, weight):
    scaled = design * weight[:, None]
    solution, _, rank, _ = np.linalg.lstsq(scaled, target * weight, rcond=None)
    if rank < design.shape[1]:
        raise FitError("the fit's design matrix is singular")
    return solution


def _output_residual(values, peak, vout, core, frequency, band):
    vd, k, log_vx = values[0], values[1], values[2]
    if not -30.0 < log_vx < 30.0 or not np.all(np.abs(values[3:]) < 200.0):
        return np.full(peak.size, np.inf)
    r0 = np.exp(np.asarray(values[3:]))[band]
    model = core_current(BandParameters(1.0, 0.0, 1.0, vd, 1.0, k, math.exp(log_vx)), peak, vout,
                         frequency, frequency) / r0
    return (model - core) / (np.abs(core) + CURRENT_FLOOR)


def _levenberg_marquardt(residual, start, iterations=300, tolerance=1e-10):
    values = np.array(start, dtype=float)
    error = residual(values)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, values.size))
        for index in range(values.size):
            step = 1e-6 * max(1.0, abs(values[index]))
            moved = values.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            try:
                change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12),
                                         -gradient)
            except np.linalg.LinAlgError:
                change = None
            if change is not None:
                trial = values + change
                with np.errstate(over="ignore", invalid="ignore"):
                    trial_error = residual(trial)
                    trial_cost = float(trial_error @ trial_error)
                if np.isfinite(trial_cost) and trial_cost <= cost:
                    break
            damping *= 10.0
            if damping > 1e12:
                return values, cost
        converged = cost - trial_cost <= tolerance * max(cost, 1e-30)
        values, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 10.0, 1e-12)
        if converged:
            return values, cost
    raise FitError(f"the fit did not converge in {iterations} steps")


def fit_output(peak, vout, core, frequency, band, bands):
    """vd, k and vx shared by the bands and r0 of each, from a grid start and a
    Levenberg-Marquardt fit; r0 is linear for a given start."""
    weight = 1.0 / (np.abs(core) + CURRENT_FLOOR)
    best = None
    for vd in (-0.1, 0.0, 0.1, 0.2):
        for k in (0.0, 3.0, 6.0, 10.0, 15.0):
            for vx in (0.05, 0.15, 0.5, 2.0):
                unit = core_current(BandParameters(1.0, 0.0, 1.0, vd, 1.0, k, vx), peak, vout,
                                    frequency, frequency)
                start = [vd, k, math.log(vx)]
                for index in range(bands):
                    inside = band == index
                    along = float(np.sum(unit[inside] * core[inside] * weight[inside] ** 2))
                    if not along > 0:
                        break
                    start.append(math.log(float(np.sum((unit[inside] * weight[inside]) ** 2))
                                          / along))
                else:
                    error = _output_residual(start, peak, vout, core, frequency, band)
                    cost = float(error @ error)
                    if np.isfinite(cost) and (best is None or cost < best[0]):
                        best = (cost, start)
    if best is None:
        raise FitError("no start of the output fit gives a forward current")
    values, cost = _levenberg_marquardt(
        lambda trial: _output_residual(trial, peak, vout, core, frequency, band), best[1])
    return values[0], values[1], math.exp(values[2]), np.exp(values[3:]), cost


def _input_cost(a, peak, core, power, band, bands):
    columns = [np.where(band == index, peak ** 2 / 2.0 * (peak / REFERENCE_PEAK) ** a, 0.0)
               for index in range(bands)]
    design = np.column_stack(columns + [peak * forward(core)])
    solution = _solve(design, power, 1.0 / power)
    error = (design @ solution - power) / power
    return float(error @ error), solution


def fit_input(peak, core, power, band, bands):
    """a and pump shared, rin of each band, from P = Vp^2 / (2 rin (V0/Vp)^a) + pump Vp I.

    a is found on a grid and then by golden section; the rest is linear.
    """
    grid = np.arange(INPUT_EXPONENT[0], INPUT_EXPONENT[1] + 1e-9, 0.05)
    costs = [_input_cost(a, peak, core, power, band, bands)[0] for a in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise FitError(f"input exponent runs to the edge of its range {INPUT_EXPONENT}")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if (_input_cost(left, peak, core, power, band, bands)[0]
                < _input_cost(right, peak, core, power, band, bands)[0]):
            high = right
        else:
            low = left
    a = 0.5 * (low + high)
    cost, solution = _input_cost(a, peak, core, power, band, bands)
    conductances, pump = solution[:-1], solution[-1]
    if not np.all(conductances > 0) or not pump > 0:
        raise FitError(f"input fit is unphysical: 1/rin {conductances}, pump {pump:.3g}")
    return a, pump, 1.0 / conductances, cost


def fit_bands(columns, output, temperature_c):
    """Every band's parameters from held runs at two VOUT levels.

    Columns: band (0 or 1), peak (pin swing), vout, current (held output current) and power
    (delivered). The core's law is shared by the bands; each band has its own shunt loss rin
    and pump resistance r0.
    """
    band, peak, vout, current, power = checked(
        columns, ["band", "peak", "vout", "current", "power"], 6)
    if not np.all(np.isin(band, list(BAND_FREQUENCY))):
        raise FitError("band must be 0 or 1")
    band = band.astype(int)
    bands = int(band.max()) + 1
    for index in range(bands):
        inside = band == index
        if np.count_nonzero(inside) < 2 or len(np.unique(np.round(vout[inside], 2))) < 2:
            raise FitError(f"band {index} needs held runs at two VOUT levels")
    if np.any(peak <= 0) or np.any(power <= 0):
        raise FitError("pin peak and delivered power must be positive")
    frequency = np.array([BAND_FREQUENCY[index] for index in band])
    core = (current + limiter_current(output, vout, temperature_c)
            + quiescent_current(output, vout))
    vd, k, vx, r0, output_cost = fit_output(peak, vout, core, frequency, band, bands)
    a, pump, rin, input_cost = fit_input(peak, core, power, band, bands)
    fitted = {index: BandParameters(rin[index], a, pump, vd, r0[index], k, vx)
              for index in range(bands)}
    return fitted, {"output_rms": math.sqrt(output_cost / peak.size),
                    "input_rms": math.sqrt(input_cost / peak.size)}


# figures

def span_db(pin_dbm, efficiency, threshold=PCE_THRESHOLD):
    """Width in dB of the widest run of delivered power with PCE at or above the threshold."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    efficiency = np.asarray(efficiency, dtype=float)
    if pin_dbm.size < 2 or pin_dbm.shape != efficiency.shape:
        raise FitError("span needs a sweep of two points or more")
    if not np.all(np.isfinite(efficiency)) or np.any(np.diff(pin_dbm) <= 0):
        raise FitError("span needs a finite sweep in rising power")
    above = efficiency >= threshold
    widest = 0.0
    index = 0
    while index < pin_dbm.size:
        if not above[index]:
            index += 1
            continue
        first = index
        while index + 1 < pin_dbm.size and above[index + 1]:
            index += 1
        last = index
        start = pin_dbm[first]
        if first > 0:
            start = _between(pin_dbm, efficiency, first - 1, first, threshold)
        stop = pin_dbm[last]
        if last + 1 < pin_dbm.size:
            stop = _between(pin_dbm, efficiency, last, last + 1, threshold)
        widest = max(widest, stop - start)
        index += 1
    return widest


def _between(x, y, left, right, target):
    return x[left] + (target - y[left]) * (x[right] - x[left]) / (y[right] - y[left])


def rising_crossing(pin_dbm, vout, target=SENS_VOUT):
    """Lowest delivered power at which a swept VOUT reaches the target."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if pin_dbm.size < 2 or pin_dbm.shape != vout.shape or not np.all(np.isfinite(vout)):
        raise FitError("crossing needs a finite sweep of two points or more")
    for index in range(pin_dbm.size - 1):
        if vout[index] < target <= vout[index + 1]:
            return float(_between(pin_dbm, vout, index, index + 1, target))
    raise FitError(f"the sweep never reaches {target} V")


def largest_gap(first, second):
    """Largest |first - second| over pairs, e.g. bands or points."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size == 0 or first.shape != second.shape:
        raise FitError("gaps need two equal, non-empty lists")
    gaps = np.abs(first - second)
    if not np.all(np.isfinite(gaps)):
        raise FitError("a gap is not finite")
    return float(np.max(gaps))


def free_from_held(vout, current, conductance, rload):
    """VOUT into rload from a held run, along the output conductance (-dI/dVOUT) at that run."""
    return vout + (current - vout / rload) / (1.0 / rload + conductance)


def parameters_dict(bands, output):
    return {"bands": {str(key): asdict(value) for key, value in bands.items()},
            "output": asdict(output)}


def parameters_from_dict(data):
    try:
        bands = {int(key): BandParameters(**value) for key, value in data["bands"].items()}
        output = OutputParameters(**data["output"])
    except (KeyError, TypeError) as error:
        raise FitError(f"parameter file is incomplete: {error}") from None
    for parameters in list(bands.values()) + [output]:
        for item in fields(parameters):
            if not math.isfinite(getattr(parameters, item.name)):
                raise FitError(f"parameter {item.name} is not finite")
    return bands, output
