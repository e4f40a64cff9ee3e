import math

import numpy as np
import pytest

from kanrex.measure import step
from kanrex.measure.rf import MeasureError

FREQUENCY = 433e6
PERIOD = 1 / FREQUENCY
STEP_TIME = 5e-6
STOP = 15e-6
WINDOW = 2e-6
TOLERANCE = 0.1e-3
RING_PERIOD = 1.4e-6


def run_time(stop=STOP, points=30, seed=5):
    """Non-uniform steps of about 1/points of an RF period, as a transient run leaves them."""
    generator = np.random.default_rng(seed)
    count = int(stop / PERIOD * points)
    steps = generator.uniform(0.5, 1.5, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time / time[-1] * stop


def second_order(time, before, change, damping, ripple=1e-3):
    """Step of a second-order loop with its ring period, plus RF ripple at the band."""
    after = before + change
    damped = 2 * math.pi / RING_PERIOD
    natural = damped / math.sqrt(1 - damping ** 2)
    elapsed = np.maximum(time - STEP_TIME, 0.0)
    decay = np.exp(-damping * natural * elapsed)
    response = 1 - decay * (np.cos(damped * elapsed)
                            + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    return before + change * response + ripple * np.sin(2 * math.pi * FREQUENCY * time)


def expected(damping):
    """Overshoot and the ratio of peaks one period apart, by hand."""
    overshoot = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    return overshoot, overshoot ** 2


@pytest.mark.parametrize("damping", [0.2, 0.27])
@pytest.mark.parametrize("change", [-3e-3, 4e-3])
def test_second_order_step_by_hand(damping, change):
    time = run_time()
    signal = second_order(time, 1.713, change, damping)
    response = step.judge(time, signal, PERIOD, STEP_TIME, WINDOW, TOLERANCE)
    overshoot, ratio = expected(damping)
    assert response.before == pytest.approx(1.713, abs=2e-5)
    assert response.change == pytest.approx(change, rel=0.02)
    assert response.overshoot_pct == pytest.approx(100 * overshoot, rel=0.03)
    assert response.peak_ratio == pytest.approx(ratio, rel=0.1)
    assert response.ring_index == pytest.approx(
        min(100 * overshoot / 25, 18 * ratio), rel=0.1)


def test_ring_below_the_band_is_bounded():
    # damping 0.5: overshoot 16.3%, the next peak of the same sign 0.43% of the change, under
    # the band of 2% of the largest excursion, so the ratio is bounded by 0.02 / 0.163
    time = run_time()
    response = step.judge(time, second_order(time, 1.7, -3e-3, 0.5), PERIOD, STEP_TIME, WINDOW,
                          TOLERANCE)
    assert response.overshoot_pct == pytest.approx(16.3, rel=0.03)
    assert response.peak_ratio == pytest.approx(0.02 / 0.163, rel=0.05)


def test_light_damping_fails_and_heavy_damping_holds():
    # damping 0.27 (the clamp ring at ss_0c): overshoot 41%, peaks 1/5.8 a period apart
    time = run_time()
    light = step.judge(time, second_order(time, 1.7, -3e-3, 0.27), PERIOD, STEP_TIME, WINDOW,
                       TOLERANCE)
    heavy = step.judge(time, second_order(time, 1.7, -3e-3, 0.5), PERIOD, STEP_TIME, WINDOW,
                       TOLERANCE)
    assert light.ring_index > 1.5
    assert heavy.ring_index < 0.7


def test_first_order_step_has_no_overshoot():
    time = run_time()
    elapsed = np.maximum(time - STEP_TIME, 0.0)
    signal = 1.7 - 3e-3 * (1 - np.exp(-elapsed / 0.3e-6))
    response = step.judge(time, signal, PERIOD, STEP_TIME, WINDOW, TOLERANCE)
    assert response.overshoot_pct == pytest.approx(0.0, abs=0.1)
    assert response.peak_ratio == 0.0
    assert response.ring_index == pytest.approx(0.0, abs=0.01)


def test_unresolved_change_is_judged_on_decay_alone():
    # a clamp moves by far less than its ring: 0.1 mV settled change, 2 mV ring
    time = run_time()
    ring = second_order(time, 1.7, 2e-3, 0.27) - 2e-3 * (time > STEP_TIME)
    signal = ring - 0.1e-3 * (time > STEP_TIME)
    response = step.judge(time, signal, PERIOD, STEP_TIME, WINDOW, TOLERANCE)
    _, ratio = expected(0.27)
    assert not response.resolved
    assert response.overshoot_pct is None
    assert response.peak_ratio == pytest.approx(ratio, rel=0.1)
    assert response.ring_index == pytest.approx(18 * ratio, rel=0.1)


def lobed(amplitudes, change=-3e-3, before=1.7):
    """Approach lobe, then half-sine ring lobes of the given signed heights, in units of the
    change and one half ring period each."""
    time = run_time()
    half = RING_PERIOD / 2
    elapsed = time - STEP_TIME
    deviation = np.zeros_like(time)
    approach = (elapsed >= 0) & (elapsed < half)
    deviation[approach] = -np.cos(math.pi * elapsed[approach] / (2 * half))
    for index, height in enumerate(amplitudes):
        start = half * (index + 1)
        inside = (elapsed >= start) & (elapsed < start + half)
        deviation[inside] = height * np.sin(math.pi * (elapsed[inside] - start) / half)
    deviation[elapsed < 0] = -1.0
    return time, before + change + change * deviation


@pytest.mark.parametrize("heights", [[0.6, -0.2, 0.3, -0.06, 0.06],
                                     [0.6, -0.2, 0.12, -0.06, 0.06]])
def test_worst_peak_ratio_in_both_orders(heights):
    # positive ring peaks 0.6, 0.3, 0.06 (ratios 0.5 then 0.2) and 0.6, 0.12, 0.06 (0.2 then
    # 0.5), negative peaks 0.2 then 0.06 (0.3)
    time, signal = lobed(heights)
    response = step.judge(time, signal, PERIOD, STEP_TIME, WINDOW, TOLERANCE)
    assert response.peak_ratio == pytest.approx(0.5, rel=0.03)
    assert response.overshoot_pct == pytest.approx(60, rel=0.03)


def test_unsettled_before_step_fails():
    time = run_time()
    signal = second_order(time, 1.7, -3e-3, 0.5) + 5e-3 * np.exp(-time / 3e-6)
    with pytest.raises(MeasureError, match="before the step"):
        step.judge(time, signal, PERIOD, STEP_TIME, WINDOW, TOLERANCE)


def test_unsettled_after_step_fails():
    time = run_time()
    signal = second_order(time, 1.7, -3e-3, 0.03)
    with pytest.raises(MeasureError, match="after the step"):
        step.judge(time, signal, PERIOD, STEP_TIME, WINDOW, TOLERANCE)


def test_step_that_moves_nothing_fails():
    time = run_time()
    with pytest.raises(MeasureError, match="did not move"):
        step.judge(time, np.full_like(time, 1.7), PERIOD, STEP_TIME, WINDOW, TOLERANCE)


def test_truncated_run_fails():
    time = run_time()
    signal = second_order(time, 1.7, -3e-3, 0.5)
    short = time <= STEP_TIME + 3e-6
    with pytest.raises(MeasureError, match="settling windows"):
        step.judge(time[short], signal[short], PERIOD, STEP_TIME, WINDOW, TOLERANCE)
    with pytest.raises(MeasureError, match="outside"):
        step.judge(time[time < STEP_TIME], signal[time < STEP_TIME], PERIOD, STEP_TIME, WINDOW,
                   TOLERANCE)


def test_garbled_input_fails():
    time = run_time()
    signal = second_order(time, 1.7, -3e-3, 0.5)
    broken = signal.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        step.judge(time, broken, PERIOD, STEP_TIME, WINDOW, TOLERANCE)
    with pytest.raises(MeasureError, match="length"):
        step.judge(time, signal[:-1], PERIOD, STEP_TIME, WINDOW, TOLERANCE)
    shuffled = time.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(MeasureError, match="monotonic"):
        step.judge(shuffled, signal, PERIOD, STEP_TIME, WINDOW, TOLERANCE)
