import math
from pathlib import Path

import numpy as np
import pytest

from kanrex import post
from kanrex.measure import step
from kanrex.measure.rf import MeasureError
from kanrex.netlist import parameter, read_deck

FREQUENCY = 433e6
PERIOD = 1 / FREQUENCY
STEP_TIME = 6e-6
STOP = 12e-6
WINDOW = 2e-6
RING_PERIOD = 1e-6
LEVEL = 1.7
LIMIT = 0.236
CLAMP_DECK = Path(__file__).resolve().parent.parent / "benches" / "clamp.sp"


def run_time(stop=STOP, points=30, seed=5):
    """Non-uniform steps of about 1/points of an RF period, as a transient run leaves them."""
    generator = np.random.default_rng(seed)
    count = int(stop / PERIOD * points)
    steps = generator.uniform(0.5, 1.5, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time / time[-1] * stop


def ripple(time):
    return 9e-3 * np.sin(2 * math.pi * FREQUENCY * time)


def elapsed(time):
    return np.maximum(time - STEP_TIME, 0.0)


def ring(time, peak, damping):
    """Damped sine from the step, scaled so that its first peak is `peak`."""
    damped = 2 * math.pi / RING_PERIOD
    decay = damping * damped / math.sqrt(1 - damping ** 2)
    first = math.atan(damped / decay) / damped
    scale = peak / (math.exp(-decay * first) * math.sin(damped * first))
    return scale * np.exp(-decay * elapsed(time)) * np.sin(damped * elapsed(time))


def step_response(time, change, damping):
    """Second-order step of the level by `change`, with its approach from the old level."""
    damped = 2 * math.pi / RING_PERIOD
    decay = damping * damped / math.sqrt(1 - damping ** 2)
    late = elapsed(time)
    shape = np.exp(-decay * late) * (np.cos(damped * late) + decay / damped * np.sin(damped * late))
    return LEVEL + change * (1 - shape)


def expected(damping):
    return math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def lobed(heights):
    """Half-sine lobes of the given signed heights, one half ring period each."""
    time = run_time()
    half = RING_PERIOD / 2
    late = time - STEP_TIME
    deviation = np.zeros_like(time)
    for index, height in enumerate(heights):
        inside = (late >= index * half) & (late < (index + 1) * half)
        deviation[inside] = height * np.sin(math.pi * (late[inside] - index * half) / half)
    return time, LEVEL + deviation + ripple(time)


def judge(time, signal):
    return step.judge(time, signal, PERIOD, STEP_TIME, WINDOW)


# known answers

@pytest.mark.parametrize("damping", [0.35, 0.45])
@pytest.mark.parametrize("peak", [-25e-3, 30e-3])
def test_damped_sine_by_hand(damping, peak):
    time = run_time()
    response = judge(time, LEVEL + ring(time, peak, damping) + ripple(time))
    assert response.before == pytest.approx(LEVEL, abs=2e-5)
    assert response.after == pytest.approx(LEVEL, abs=2e-5)
    assert response.excursion == pytest.approx(peak, rel=0.01)
    assert response.undershoot == pytest.approx(-peak * expected(damping), rel=0.03)
    assert response.ratio == pytest.approx(expected(damping), rel=0.03)


def test_light_damping_fails_and_heavy_damping_holds():
    # damping 0.35 gives 0.309, damping 0.45 gives 0.205, against sqrt(1/18) = 0.236
    time = run_time()
    light = judge(time, LEVEL + ring(time, -25e-3, 0.35) + ripple(time))
    heavy = judge(time, LEVEL + ring(time, -25e-3, 0.45) + ripple(time))
    assert light.ratio == pytest.approx(0.309, rel=0.03)
    assert heavy.ratio == pytest.approx(0.205, rel=0.03)
    assert light.ratio > LIMIT
    assert heavy.ratio < LIMIT


def test_small_settled_change_is_no_excursion():
    # VOUT settles 2 mV lower: the 2 mV approach from the old level is past the band, but the
    # first excursion is the 25 mV dip below the new level
    time = run_time()
    approach = 2e-3 * np.where(time < STEP_TIME, 1.0, np.exp(-elapsed(time) / 50e-9))
    signal = LEVEL - 2e-3 + approach + ring(time, -25e-3, 0.35) + ripple(time)
    response = judge(time, signal)
    assert response.before - response.after == pytest.approx(2e-3, abs=2e-5)
    assert response.excursion == pytest.approx(-25e-3, rel=0.01)
    assert response.ratio == pytest.approx(expected(0.35), rel=0.03)


@pytest.mark.parametrize("change, excursion", [(-100e-3, -100e-3 * expected(0.35)),
                                               (-50e-3, 50e-3)])
def test_step_response(change, excursion):
    # the overshoot past the new level is the first excursion where it reaches 20 mV; below
    # that the approach from the old level is
    time = run_time()
    response = judge(time, step_response(time, change, 0.35) + ripple(time))
    assert response.before - response.after == pytest.approx(-change, rel=1e-3)
    assert response.excursion == pytest.approx(excursion, rel=0.02)
    assert response.ratio == pytest.approx(expected(0.35), rel=0.03)


def test_first_order_response_gives_zero():
    time = run_time()
    signal = LEVEL - 30e-3 * (1 - np.exp(-elapsed(time) / 0.3e-6)) + ripple(time)
    response = judge(time, signal)
    assert response.excursion == pytest.approx(30e-3, rel=0.02)
    assert response.undershoot == 0.0
    assert response.ratio == 0.0


def test_overdamped_load_step_gives_zero():
    time = run_time()
    late = elapsed(time)
    shape = np.exp(-late / 0.4e-6) - np.exp(-late / 0.1e-6)
    signal = LEVEL - 30e-3 * shape / shape.max() + ripple(time)
    response = judge(time, signal)
    assert response.excursion == pytest.approx(-30e-3, rel=0.01)
    assert response.ratio == 0.0


# choices among lobes, in both orders

@pytest.mark.parametrize("heights, undershoot", [([-25e-3, 5e-3, -2e-3, 8e-3, -1e-3], 5e-3),
                                                 ([-25e-3, 8e-3, -2e-3, 5e-3, -1e-3], 8e-3)])
def test_first_undershoot_not_the_largest(heights, undershoot):
    response = judge(*lobed(heights))
    assert response.undershoot == pytest.approx(undershoot, rel=0.01)
    assert response.ratio == pytest.approx(undershoot / 25e-3, rel=0.01)


@pytest.mark.parametrize("heights", [[-22e-3, 5e-3, -30e-3, 2e-3],
                                     [-30e-3, 5e-3, -22e-3, 2e-3]])
def test_first_excursion_not_the_largest(heights):
    response = judge(*lobed(heights))
    assert response.excursion == pytest.approx(heights[0], rel=0.01)
    assert response.ratio == pytest.approx(5e-3 / abs(heights[0]), rel=0.01)


@pytest.mark.parametrize("residue, ratio", [(0.3e-3, 0.0), (0.7e-3, 0.028)])
def test_residue_inside_the_band_is_no_undershoot(residue, ratio):
    # the band is 2% of the 25 mV excursion, 0.5 mV
    response = judge(*lobed([-25e-3, residue]))
    assert response.ratio == pytest.approx(ratio, abs=1e-3)


# refused runs

@pytest.mark.parametrize("peak", [-15e-3, 19e-3])
def test_small_excursion_is_refused(peak):
    time = run_time()
    with pytest.raises(MeasureError, match="under 20 mV"):
        judge(time, LEVEL + ring(time, peak, 0.35) + ripple(time))


def test_flat_run_is_refused():
    time = run_time()
    with pytest.raises(MeasureError, match="under 20 mV"):
        judge(time, np.full_like(time, LEVEL))


def test_unsettled_before_step_is_refused():
    time = run_time()
    signal = LEVEL + ring(time, -25e-3, 0.45) + 5e-3 * np.exp(-time / 2e-6) + ripple(time)
    with pytest.raises(MeasureError, match="before the step"):
        judge(time, signal)


def test_unsettled_at_end_is_refused():
    time = run_time()
    tail = -3e-3 * (1 - np.exp(-elapsed(time) / 3e-6))
    with pytest.raises(MeasureError, match="end of the run"):
        judge(time, LEVEL + ring(time, -25e-3, 0.45) + tail + ripple(time))


def test_step_outside_or_too_late_is_refused():
    time = run_time()
    signal = LEVEL + ring(time, -25e-3, 0.45) + ripple(time)
    with pytest.raises(MeasureError, match="outside"):
        step.judge(time, signal, PERIOD, STOP + 1e-6, WINDOW)
    with pytest.raises(MeasureError, match="after the step"):
        step.judge(time, signal, PERIOD, STOP - 1e-6, WINDOW)
    with pytest.raises(MeasureError, match="after the start"):
        step.judge(time, signal, PERIOD, 3e-6, WINDOW)


def test_garbled_input_is_refused():
    time = run_time()
    signal = LEVEL + ring(time, -25e-3, 0.45) + ripple(time)
    broken = signal.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        judge(time, broken)
    with pytest.raises(MeasureError, match="length"):
        judge(time, signal[:-1])
    with pytest.raises(MeasureError, match="too short"):
        judge(time[:10], signal[:10])
    with pytest.raises(MeasureError, match="coarse"):
        judge(time[::8], signal[::8])
    shuffled = time.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(MeasureError, match="monotonic"):
        judge(shuffled, signal)


# the post

DECK = [".param freq = {band > 0.5 ? 915e6 : 433e6}",
        ".param pav_dbm = 0 rload = 1e6",
        ".param step_time = 6u step_stop = 10.5us step_ua = 30",
        ".param max_points = 360000"]


def test_plain_parameter():
    assert parameter(DECK, "max_points") == 360000
    assert parameter(DECK, "step_ua") == 30
    assert parameter(DECK, "rload") == 1e6


def test_parameter_with_suffix():
    assert parameter(DECK, "step_time") == pytest.approx(6e-6)
    assert parameter(DECK, "step_stop") == pytest.approx(10.5e-6)


def test_missing_parameter_fails():
    with pytest.raises(ValueError, match="no .param"):
        parameter(DECK, "step")
    with pytest.raises(ValueError, match="no .param"):
        parameter(DECK, "freq")


@pytest.mark.parametrize("high, frequency", [(False, 433e6), (True, 915e6)])
def test_clamp_deck_limit_covers_its_run(high, frequency):
    step_time, stop, limit = post.step_parameters(read_deck(CLAMP_DECK), high)
    assert 0 < step_time < stop
    assert limit > 30 * frequency * stop


def test_step_out_of_the_clamp_is_refused():
    # a load larger than the surplus drops VOUT to a new level, which reads as first order
    time = run_time()
    dropped = judge(time, LEVEL - 0.56 * (1 - np.exp(-elapsed(time) / 0.15e-6)) + ripple(time))
    held = judge(time, LEVEL - 4e-3 * (time > STEP_TIME) + ring(time, -55e-3, 0.45)
                 + ripple(time))
    assert dropped.ratio == 0.0
    assert not post.clamped(dropped)
    assert post.clamped(held)
