import math

import numpy as np

from kanrex import pinload

FREQUENCY = 433e6


def test_block_load_reads_capacitance_and_conductance_of_a_distorting_load():
    time = np.linspace(0, 30 / FREQUENCY, 30 * 200 + 1)
    omega = 2 * math.pi * FREQUENCY
    amplitude, capacitance, conductance = 0.3, 85e-15, 190e-6
    pins = [amplitude * np.sin(omega * time), -amplitude * np.sin(omega * time)]
    currents = [conductance * pin + capacitance * np.gradient(pin, time)
                + 2e-6 * np.sin(2 * omega * time) ** 2 for pin in pins]
    power, read_capacitance, read_conductance = pinload.block_load(time, pins, currents,
                                                                   FREQUENCY)
    assert math.isclose(power, conductance * amplitude ** 2, rel_tol=1e-3)
    assert math.isclose(read_capacitance, capacitance, rel_tol=1e-3)
    assert math.isclose(read_conductance, conductance, rel_tol=1e-3)


def test_probed_top_puts_a_probe_on_each_block_pin(tmp_path):
    text = pinload.probed_top(tmp_path).read_text()
    for block in pinload.BLOCKS:
        assert f"Vpin_{block}_p RFP RFP_{block} 0" in text
        assert f"Vpin_{block}_n RFN RFN_{block} 0" in text
        assert f"X{block} RFP_{block} RFN_{block} " in text
    assert "CwireRFP RFP GND" in text
