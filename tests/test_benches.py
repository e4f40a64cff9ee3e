import pytest

from kanrex.deck import RunError
from kanrex.kneeramp import swing
from kanrex.loop import NoCrossing, knee_levels, open_limiter, phase_margin
from kanrex.netlist import logical_lines, mos_devices

import numpy as np

HIERARCHY = """
.subckt inner A B GND
XM1 A B GND GND sky130_fd_pr__nfet_01v8 w=1 l=1
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2 B A mid GND sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt outer IN OUT GND
Xone IN OUT GND inner
Xtwo OUT IN GND inner
Cwire OUT GND 2f
.ends
Xdut in out 0 outer
"""


def test_flattened_terminals():
    devices = dict(mos_devices(logical_lines(HIERARCHY)))
    assert devices["xdut.xone.xm1"] == {"d": "in", "g": "out", "s": "0", "b": "0"}
    assert devices["xdut.xtwo.xm1"] == {"d": "out", "g": "in", "s": "0", "b": "0"}
    assert devices["xdut.xtwo.xm2"]["s"] == "xdut.xtwo.mid"
    assert len(devices) == 4


LIMITER = """* limiter
.subckt kanrex_limiter VOUT GND
XN2 sg sg GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xshunt VOUT sg GND GND sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10
.ends
"""


def test_limiter_opened_at_shunt_gate():
    opened = open_limiter(LIMITER)
    assert "Xshunt VOUT sg_loop GND GND" in opened
    assert "XN2 sg sg GND GND" in opened
    assert "Vloop sg sg_loop dc 0 ac 0" in opened
    assert opened.index("Vloop") < opened.index(".ends")


def test_limiter_without_shunt_gate_fails():
    with pytest.raises(RunError):
        open_limiter(LIMITER.replace("Xshunt VOUT sg", "Xshunt VOUT other"))


def test_phase_margin_of_single_pole():
    frequency = np.logspace(3, 9, 601)
    gain = 100 / (1 + 1j * frequency / 1e4)
    margin, crossing, low = phase_margin(frequency, gain)
    assert crossing == pytest.approx(1e6, rel=0.02)
    assert margin == pytest.approx(90.6, abs=0.5)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 9, 1201)
    gain = 100 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e6))
    margin, _, _ = phase_margin(frequency, gain)
    assert margin == pytest.approx(180 - 89.4 - 38.2, abs=1.5)


def test_phase_margin_of_a_peak_from_below():
    # a resonance that lifts a gain of 0.5 above 1 with its phase already past -180 deg
    frequency = np.logspace(0, 8, 1601)
    s = 1j * frequency / 1e5
    gain = 0.5 / ((1 + s) * (1 + 0.05 * s + s * s))
    margin, crossing, low = phase_margin(frequency, gain)
    assert low == pytest.approx(0.5, rel=1e-3)
    assert margin < 0
    assert 5e4 < crossing < 2e5


def test_phase_margin_with_no_crossing_fails():
    frequency = np.logspace(0, 8, 801)
    with pytest.raises(NoCrossing, match="stays below 1"):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e4))


def test_knee_grid_adds_the_onset():
    vout = np.round(np.arange(0, 1.951, 0.001), 3)
    current = 1e-6 * np.exp((vout - 1.6) / 0.015)
    levels = knee_levels(vout, current)
    assert 1.4 in levels and 1.8 in levels and 1.61 in levels
    onset = [level for level in levels if round(level * 100, 6) % 1]
    assert onset and min(onset) > 1.58 and max(onset) < 1.66
    assert len(levels) == len(set(levels))


def test_swing_of_ten_period_means_ignores_ripple():
    period = 1 / 433e6
    time = np.arange(0, 4e-6, period / 30)
    ripple = 0.05 * np.sin(2 * np.pi * time / period)
    flat, _ = swing(time, 1.6 + ripple, period, 0, time[-1])
    assert flat < 1e-4
    ringing = 1.6 + ripple + 0.15 * np.sin(2 * np.pi * 1e6 * time)
    swung, _ = swing(time, ringing, period, 0, time[-1])
    assert swung == pytest.approx(0.3, rel=0.05)


def test_rails_follow_vout_and_gate_levels_keep_their_offset():
    from kanrex.deck import scale_rails
    nodes = {"vout": 1.0, "xdut.v1": 0.33, "xdut.v2": 0.66, "xdut.xbank.vg": 1.8,
             "xdut.gna1": 0.30, "xdut.xvbias.nref2": 0.61, "xdut.gpb3": 0.75,
             "xdut.xvbias.xd1p": 0.1}
    moved = scale_rails(nodes, 1.2)
    assert moved["xdut.v1"] == pytest.approx(0.396)
    assert moved["xdut.xbank.vg"] == 1.8
    assert moved["xdut.gna1"] == pytest.approx(0.30)
    assert moved["xdut.xvbias.nref2"] == pytest.approx(0.61 + 0.066)
    assert moved["xdut.gpb3"] == pytest.approx(0.95)
    assert moved["xdut.xvbias.xd1p"] == pytest.approx(0.1 + 0.066)
