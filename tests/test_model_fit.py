import math

import numpy as np
import pytest

from kanrex.measure import fit, rf

TEMPERATURE = 27.0
FREQUENCY = 433e6
KNOWN = fit.BandParameters(rin=2500.0, a=1.5, pump=4.6, vd=0.05, r0=9000.0, k=6.0, vx=0.08)
KNOWN915 = fit.BandParameters(rin=3600.0, a=1.5, pump=4.6, vd=0.05, r0=7000.0, k=6.0, vx=0.08)
OUTPUT = fit.OutputParameters(vk=1.55, n=0.5, gq=0.4e-6)
FIELDS = ("rin", "a", "pump", "vd", "r0", "k", "vx")


def held_runs(bands=None, output=OUTPUT):
    """Held runs made from the model's own equations: four at 433 MHz, two at 915 MHz."""
    bands = bands or {0: KNOWN, 1: KNOWN915}
    band = np.array([0, 0, 0, 0, 1, 1])
    peak = np.array([0.25, 0.28, 0.31, 0.35, 0.27, 0.33])
    vout = np.array([0.6, 0.6, 1.5, 1.5, 0.6, 1.5])
    current, power = [], []
    for index in range(band.size):
        parameters = bands[band[index]]
        frequency = fit.BAND_FREQUENCY[band[index]]
        core = fit.core_current(parameters, peak[index], vout[index], frequency, frequency)
        current.append(core - fit.limiter_current(output, vout[index], TEMPERATURE)
                       - fit.quiescent_current(output, vout[index]))
        power.append(fit.delivered(parameters, peak[index], vout[index], frequency, frequency))
    return {"band": band, "peak": peak, "vout": vout, "current": np.array(current),
            "power": np.array(power)}


# fit

def test_known_parameters_fit_back():
    fitted, quality = fit.fit_bands(held_runs(), OUTPUT, TEMPERATURE)
    for band, known in ((0, KNOWN), (1, KNOWN915)):
        for name in FIELDS:
            assert getattr(fitted[band], name) == pytest.approx(getattr(known, name), rel=1e-3,
                                                                abs=1e-4), (band, name)
    assert quality["output_rms"] < 1e-6 and quality["input_rms"] < 1e-6


def test_fit_follows_the_data_not_a_default():
    moved = fit.BandParameters(rin=4000.0, a=0.5, pump=5.5, vd=0.0, r0=20000.0, k=3.0, vx=0.15)
    fitted, _ = fit.fit_bands(held_runs({0: moved, 1: moved}), OUTPUT, TEMPERATURE)
    for name in FIELDS:
        assert getattr(fitted[1], name) == pytest.approx(getattr(moved, name), rel=1e-3,
                                                         abs=1e-4), name


def test_missing_points_fail():
    runs = {name: values[:4] for name, values in held_runs().items()}
    with pytest.raises(fit.FitError):
        fit.fit_bands(runs, OUTPUT, TEMPERATURE)


def test_nan_fails():
    runs = held_runs()
    runs["current"][2] = float("nan")
    with pytest.raises(fit.FitError):
        fit.fit_bands(runs, OUTPUT, TEMPERATURE)


def test_missing_or_short_column_fails():
    runs = held_runs()
    del runs["power"]
    with pytest.raises(fit.FitError):
        fit.fit_bands(runs, OUTPUT, TEMPERATURE)
    runs = held_runs()
    runs["power"] = runs["power"][:-1]
    with pytest.raises(fit.FitError):
        fit.fit_bands(runs, OUTPUT, TEMPERATURE)


def test_one_vout_level_in_a_band_fails():
    runs = held_runs()
    runs["vout"][5] = 0.6
    with pytest.raises(fit.FitError):
        fit.fit_bands(runs, OUTPUT, TEMPERATURE)


def test_unknown_band_fails():
    runs = held_runs()
    runs["band"] = runs["band"] + 1
    with pytest.raises(fit.FitError):
        fit.fit_bands(runs, OUTPUT, TEMPERATURE)


def test_swapped_current_sign_is_not_fitted():
    runs = held_runs()
    runs["current"] = -runs["current"]
    with pytest.raises(fit.FitError):
        fit.fit_bands(runs, OUTPUT, TEMPERATURE)


def test_limiter_fit_skips_the_low_hump():
    vout = np.arange(0.0, 1.95, 0.002)
    knee = fit.LIMITER_I0 * np.exp((vout - 1.55) / (0.5 * fit.thermal_voltage(TEMPERATURE)))
    hump = 0.3e-6 * np.exp(-((vout - 0.6) / 0.05) ** 2)
    vk, n = fit.fit_limiter({"vout": vout, "current": knee + hump}, TEMPERATURE)
    assert vk == pytest.approx(1.55, abs=1e-3)
    assert n == pytest.approx(0.5, rel=1e-2)


def test_quiescent_conductance_below_the_knee():
    sweep = np.arange(0.0, 1.95, 0.01)
    limiter = {"vout": sweep, "current": fit.limiter_current(OUTPUT, sweep, TEMPERATURE)}
    vout = np.array([0.6, 1.0, 1.5, 1.7])
    current = 0.3e-6 * vout + fit.limiter_current(OUTPUT, vout, TEMPERATURE)
    assert fit.fit_quiescent({"vout": vout, "current": current}, limiter) == pytest.approx(
        0.3e-6, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.fit_quiescent({"vout": [1.7], "current": [1e-3]}, limiter)


# model

def test_swing_for_a_current():
    peak = fit.swing_for(KNOWN, OUTPUT, 1.0, 10e-6, FREQUENCY, FREQUENCY, TEMPERATURE)
    current = (fit.core_current(KNOWN, peak, 1.0, FREQUENCY, FREQUENCY)
               - fit.limiter_current(OUTPUT, 1.0, TEMPERATURE) - fit.quiescent_current(OUTPUT, 1.0))
    assert current == pytest.approx(10e-6, rel=1e-6)


def test_output_conductance_of_the_model():
    power, vout = 30e-6, 0.9
    slope = fit.output_conductance(KNOWN, OUTPUT, power, vout, FREQUENCY, FREQUENCY, TEMPERATURE)
    high = fit.output_current(KNOWN, OUTPUT, power, vout + 1e-4, FREQUENCY, FREQUENCY, TEMPERATURE)
    low = fit.output_current(KNOWN, OUTPUT, power, vout - 1e-4, FREQUENCY, FREQUENCY, TEMPERATURE)
    assert slope == pytest.approx((low - high) / 2e-4, rel=1e-3)
    assert slope > 0


def test_swing_solves_the_power_balance():
    power = 40e-6
    peak = fit.pin_peak(KNOWN, power, 1.0, FREQUENCY, FREQUENCY)
    assert fit.delivered(KNOWN, peak, 1.0, FREQUENCY, FREQUENCY) == pytest.approx(power, rel=1e-9)


def test_free_vout_meets_the_load():
    power = 30e-6
    vout = fit.free_vout(KNOWN, OUTPUT, power, 100e3, FREQUENCY, FREQUENCY, TEMPERATURE)
    current = fit.output_current(KNOWN, OUTPUT, power, vout, FREQUENCY, FREQUENCY, TEMPERATURE)
    assert current == pytest.approx(vout / 100e3, rel=1e-6)


def test_pump_resistance_falls_as_one_over_frequency():
    low = fit.output_resistance(KNOWN, 0.3, 433e6, 433e6)
    high = fit.output_resistance(KNOWN, 0.3, 866e6, 433e6)
    assert high == pytest.approx(low / 2)


def test_parameters_round_trip_and_refuse_nan():
    bands = {0: KNOWN, 1: KNOWN}
    data = fit.parameters_dict(bands, OUTPUT)
    back, output = fit.parameters_from_dict(data)
    assert back[1] == KNOWN and output == OUTPUT
    data["bands"]["0"]["vx"] = float("nan")
    with pytest.raises(fit.FitError):
        fit.parameters_from_dict(data)
    del data["output"]
    with pytest.raises(fit.FitError):
        fit.parameters_from_dict(data)


# figures

def test_span_of_a_known_plateau():
    # PCE rises 5 points a dB from 10% at -25 dBm, stays at 40% from -19 to -12 dBm and falls
    # 5 points a dB, so 25% is crossed at -22 and -9 dBm, a span of 13 dB
    pin = np.arange(-25.0, 0.001, 0.5)
    pce = np.minimum(0.10 + 0.05 * (pin + 25.0), 0.40)
    pce = np.where(pin > -12.0, 0.40 - 0.05 * (pin + 12.0), pce)
    assert fit.span_db(pin, pce) == pytest.approx(13.0, abs=1e-9)
    assert fit.span_db(pin, pce / 2) == 0.0


def test_span_picks_the_wider_run_in_both_orders():
    pin = np.arange(-25.0, 0.001, 1.0)
    # crossings fall a quarter step outside each run: 2.5 and 6.5 dB wide
    narrow = (pin >= -22) & (pin <= -20)
    wide = (pin >= -14) & (pin <= -8)
    pce = np.where(narrow | wide, 0.3, 0.1)
    assert fit.span_db(pin, pce) == pytest.approx(6.5, abs=1e-9)
    assert fit.span_db(pin, pce[::-1]) == pytest.approx(6.5, abs=1e-9)


def test_span_refuses_a_garbled_sweep():
    pin = np.arange(-25.0, 0.001, 1.0)
    with pytest.raises(fit.FitError):
        fit.span_db(pin, np.full(pin.size - 1, 0.3))
    pce = np.full(pin.size, 0.3)
    pce[4] = float("nan")
    with pytest.raises(fit.FitError):
        fit.span_db(pin, pce)
    with pytest.raises(fit.FitError):
        fit.span_db(pin[::-1], np.full(pin.size, 0.3))


def test_rising_crossing_is_interpolated():
    pin = np.arange(-25.0, 0.001, 1.0)
    vout = 0.1 * (pin + 25.0)
    assert fit.rising_crossing(pin, vout, 1.0) == pytest.approx(-15.0)
    assert fit.rising_crossing(pin, 2 * vout, 1.0) == pytest.approx(-20.0)
    with pytest.raises(fit.FitError):
        fit.rising_crossing(pin, -vout, 1.0)


def test_largest_gap_in_both_orders():
    model = np.array([-15.2, -16.9])
    transistors = np.array([-15.0, -16.0])
    assert fit.largest_gap(model, transistors) == pytest.approx(0.9)
    assert fit.largest_gap(model[::-1], transistors[::-1]) == pytest.approx(0.9)
    assert fit.largest_gap(transistors, model) == pytest.approx(0.9)
    with pytest.raises(fit.FitError):
        fit.largest_gap([1.0, float("nan")], [1.0, 1.0])
    with pytest.raises(fit.FitError):
        fit.largest_gap([], [])


def test_held_run_moved_to_the_load_line():
    # a source of 2 V behind 50 kOhm held at 0.6 V drives 28 uA; into 100 kOhm it ends at 4/3 V
    conductance = 1 / 50e3
    vout = fit.free_from_held(0.6, (2.0 - 0.6) * conductance, conductance, 100e3)
    assert vout == pytest.approx(4 / 3)


def test_differential_peak_of_unbalanced_pins():
    time = np.linspace(0, 20 / FREQUENCY, 4001)
    phase = 2 * np.pi * FREQUENCY * time
    positive = 0.30 * np.sin(phase) + 0.1
    negative = -0.20 * np.sin(phase)
    assert rf.differential_peak(time, positive, negative, FREQUENCY, 10) == pytest.approx(
        0.25, rel=1e-3)


# compiled model

def test_verilog_a_model_follows_its_equations(tmp_path, monkeypatch):
    from kanrex.deck import Bench
    from kanrex.model import equivalent_sweep

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    bench = Bench("equivalent")
    bands = {0: KNOWN, 1: KNOWN915}
    powers, (low, high) = equivalent_sweep(bench, "trial", bands, OUTPUT, TEMPERATURE,
                                           [(0, 100e3), (1, 1e6)], ("Vpin", -25.0, 0.0, 1.0))
    for pin in (-22.0, -15.0, -9.0, -2.0):
        for band, rload, swept in ((0, 100e3, low), (1, 1e6, high)):
            frequency = fit.BAND_FREQUENCY[band]
            expected = fit.free_vout(bands[band], OUTPUT, rf.watts(pin), rload, frequency,
                                     frequency, TEMPERATURE)
            assert swept[int(pin + 25)] == pytest.approx(expected, abs=1e-4), (pin, band)


def test_held_runs_stay_below_the_knee_not_the_hump():
    from kanrex.model import KNEE_MARGIN, below_knee

    # 1 uA is reached at 1.555 V, so the first sweep point at or above it is 1.56 V
    vout = np.arange(0.0, 1.95, 0.01)
    knee = fit.OutputParameters(vk=1.555, n=0.5, gq=0.0)
    hump = 2e-6 * np.exp(-((vout - 0.6) / 0.05) ** 2)
    current = fit.limiter_current(knee, vout, TEMPERATURE) + hump
    assert below_knee({"vout": vout, "current": current}) == pytest.approx(1.56 - KNEE_MARGIN)
    with pytest.raises(Exception):
        below_knee({"vout": vout, "current": np.full(vout.size, 1e-3)})
