import math

import pytest

from lna import analytic

OMEGA = 2 * math.pi * 2.44e9


def test_source_inductance():
    assert analytic.source_inductance(50.0, 2 * math.pi * 25e9) == pytest.approx(0.3183e-9, rel=1e-3)


def test_source_inductance_of_the_thesis():
    # chapter 3, equation 3-9: wT of 199.8 Grad/s gives 0.25 nH
    assert analytic.source_inductance(50.0, 199.8e9) == pytest.approx(0.25e-9, rel=2e-3)


def test_width_of_the_thesis():
    # chapter 3, equation 3-5: Cox 8.221 fF/um2, L 0.18 um, 2.4 GHz, 50 ohm and Qopt 4 give 336.49 um
    capacitance = analytic.long_channel_capacitance_per_width(8.221e-3, 0.18e-6)
    width = analytic.optimum_width(2 * math.pi * 2.4e9, 50.0, 4.0, capacitance)
    assert width == pytest.approx(336.49e-6, rel=5e-3)
    assert capacitance * width == pytest.approx(0.332e-12, rel=5e-3)


def test_gate_inductance():
    lg = analytic.gate_inductance(OMEGA, 0.3e-12, 0.3e-9)
    assert lg == pytest.approx(13.882e-9, rel=1e-3)
    assert 1 / math.sqrt((lg + 0.3e-9) * 0.3e-12) == pytest.approx(OMEGA, rel=1e-9)


def test_gate_inductance_with_the_dc_block():
    lg = analytic.gate_inductance(OMEGA, 0.3e-12, 0.3e-9, series_capacitance=5e-12)
    assert lg == pytest.approx(14.733e-9, rel=1e-3)


def test_drain_inductance_resonates_the_tank():
    ld = analytic.drain_inductance(OMEGA, 2e-12)
    assert ld == pytest.approx(2.1273e-9, rel=1e-3)
    assert analytic.tank_capacitance(OMEGA, ld) == pytest.approx(2e-12, rel=1e-12)


def test_deq_resistance():
    # Rp = 3.5 w0 Ld = 107.3 ohm, the Q 10 coil alone is 309.7 ohm in parallel
    assert analytic.tank_resistance(OMEGA, 2e-9, 3.5) == pytest.approx(107.32, rel=1e-3)
    assert analytic.deq_resistance(OMEGA, 2e-9, 3.5, 10.0) == pytest.approx(164.23, rel=1e-3)
    assert math.isinf(analytic.deq_resistance(OMEGA, 2e-9, 12.0, 10.0))


def test_voltage_gain():
    gain = analytic.voltage_gain(OMEGA, 10 * OMEGA, 100.0, 50.0)
    assert 20 * math.log10(gain) == pytest.approx(26.02, abs=0.01)
    ld = analytic.drain_inductance_for_gain(gain, 10 * OMEGA, 50.0, 3.5)
    assert analytic.voltage_gain(OMEGA, 10 * OMEGA, analytic.tank_resistance(OMEGA, ld, 3.5), 50.0) == \
        pytest.approx(gain)


def test_minimum_noise_factor():
    assert analytic.minimum_noise_factor(OMEGA, 10 * OMEGA) == pytest.approx(1.162)


def test_noise_figure_of_a_matched_resistor_is_3_db():
    density = math.sqrt(4 * analytic.BOLTZMANN * 290 * 50)
    assert analytic.noise_figure_db(density) == pytest.approx(3.0103, abs=1e-4)
    assert analytic.noise_figure_db(0.0) == 0.0


def test_kit_tables_are_monotonic():
    assert analytic.gm_over_id(5.0) > analytic.gm_over_id(20.0)
    assert analytic.gate_capacitance_per_width(20.0) == pytest.approx(1.226e-9, rel=0.02)


def test_design_is_consistent():
    design = analytic.design(current=5e-3)
    assert design.cgs == pytest.approx(1 / (4.0 * OMEGA * 50.0), rel=1e-3)
    assert design.ls == pytest.approx(50.0 / design.omega_t, rel=1e-9)
    series = design.cgs * 5e-12 / (design.cgs + 5e-12)
    assert 1 / math.sqrt((design.lg + design.ls) * series) == pytest.approx(OMEGA, rel=1e-6)
    assert 200e-6 < design.w1 < 350e-6
    assert design.gain_db == pytest.approx(21.0, abs=1e-6)
