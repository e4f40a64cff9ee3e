"""Fundamental phasors, delivered power, PCE and S11 from transient waveforms."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts} W has no dBm value")
    return 10.0 * math.log10(watts / 1e-3)


def watts(power_dbm):
    return 1e-3 * 10.0 ** (power_dbm / 10.0)


def window(time, periods, frequency):
    """Start and stop of the last whole `periods` periods of a run."""
    stop = float(time[-1])
    start = stop - periods / frequency
    if start < float(time[0]) - 1e-15:
        raise MeasureError(
            f"run holds {(time[-1] - time[0]) * frequency:.2f} periods, {periods} wanted")
    return start, stop


def _clip(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                              [np.interp(stop, time, signal)]))
    return clipped_time, clipped


def phasor(time, signal, frequency, periods):
    """Peak phasor X at the fundamental over the last whole periods: x ~ Re(X exp(jwt))."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise MeasureError("time and signal differ in length or are too short")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    start, stop = window(time, periods, frequency)
    clipped_time, clipped = _clip(time, signal, start, stop)
    step = stop - start
    per_period = clipped_time.size / periods
    if per_period < 8:
        raise MeasureError(f"{per_period:.1f} points a period is too coarse")
    kernel = np.exp(-2j * math.pi * frequency * clipped_time)
    return 2.0 / step * np.trapezoid(clipped * kernel, clipped_time)


def differential_peak(time, positive, negative, frequency, periods):
    """Half the peak of the differential fundamental: each pin's swing in a balanced drive."""
    return float(abs(phasor(time, positive, frequency, periods)
                     - phasor(time, negative, frequency, periods)) / 2.0)


def mean(time, signal, start, stop):
    clipped_time, clipped = _clip(np.asarray(time, float), np.asarray(signal, float),
                                  start, stop)
    return np.trapezoid(clipped, clipped_time) / (stop - start)


def port_power(time, voltages, currents, frequency, periods):
    """Fundamental power into a set of terminals against ground: 0.5 Re(sum V I*).

    Each current flows into its terminal.
    """
    if len(voltages) != len(currents):
        raise MeasureError("one current is needed for each terminal voltage")
    total = 0.0
    for voltage, current in zip(voltages, currents):
        total += 0.5 * (phasor(time, voltage, frequency, periods)
                        * np.conj(phasor(time, current, frequency, periods))).real
    return float(total)


def available_power(source_peak, source_resistance):
    """Available power of a sine source of open-circuit peak voltage and resistance."""
    return source_peak ** 2 / (8.0 * source_resistance)


def source_peak(available_watts, source_resistance):
    return math.sqrt(8.0 * source_resistance * available_watts)


def pce(vout, load_resistance, delivered_watts):
    if delivered_watts <= 0:
        raise MeasureError(f"delivered power {delivered_watts} W is not positive")
    return vout ** 2 / load_resistance / delivered_watts


def s11_db(port_watts, available_watts):
    """|S11| in dB from the power that enters the network at the source port."""
    reflected = 1.0 - port_watts / available_watts
    if port_watts > available_watts * (1.0 + 1e-6):
        raise MeasureError("port power exceeds available power")
    if reflected <= 0:
        return -99.0
    return 10.0 * math.log10(reflected)
