import math

import pytest

from cowlregsizer import equations


def test_bias_current_by_hand():
    # un Cox 300 uA/V2, (W/L)11 = 10, Rs = 70 kOhm, K1 = 8:
    # 2 / (300e-6 * 10 * 4.9e9) = 1.360544e-7, (1 - 1/2.828427)^2 = 0.4178932, product 5.685621e-8 A
    assert equations.bias_current(300e-6, 10, 70e3, 8) == pytest.approx(5.685621e-8, rel=1e-3)


def test_bias_current_falls_with_rs_squared():
    assert equations.bias_current(300e-6, 10, 140e3, 8) == pytest.approx(5.685621e-8 / 4, rel=1e-3)


@pytest.mark.parametrize("function, arguments, expected", [
    (equations.feedback_factor, (300e3, 100e3), 0.25),
    (equations.ea_gain, (20e-6, 10e6, 5e6), 66.6667),
    (equations.buffer_gain, (100e-6, 1e6, 1e6, 1e6), -33.3333),
    (equations.follower_resistance, (300e3, 300e3, 1e-3), 998.336),
    (equations.mirror_ratio, (160.0, 20.0), 8.0),
    (equations.reference_current, (2, 1e-6), 2e-6),
    (equations.reference_voltage, (140e3, 1e-6, 0.55), 0.69),
    (equations.output_voltage, (1000.0, 0.5, 0.6), 1.197605),
    (equations.ea_pole, (10e6, 5e6, 0.2e-12), 1.5e6),
    (equations.buffer_pole, (1e6, 1e6, 1e6, 0.4e-12), 7.5e6),
    (equations.output_pole, (1e-3, 100e-12), 1e7),
    (equations.miller_ea_pole, (10e6, 5e6, 0.2e-12, 33.3333, 2e-12), 4356.1),
    (equations.miller_buffer_pole, (100e-6, 0.4e-12), 2.5e8),
    (equations.injection_current, (3.0, 0.5, 1e6), 2.5e-6),
    (equations.detector_threshold, (2.9, 1.0, 3.8e6, 0.5), 0.25e-6),
    (equations.hold_delay, (0.28e-12, 3.0, 1.5, 60e-9), 7e-6),
])
def test_equation_by_hand(function, arguments, expected):
    assert function(*arguments) == pytest.approx(expected, rel=1e-4)


def test_miller_split_moves_the_poles_apart():
    before = equations.ea_pole(10e6, 5e6, 0.2e-12), equations.buffer_pole(1e6, 1e6, 1e6, 0.4e-12)
    after = equations.miller_ea_pole(10e6, 5e6, 0.2e-12, 33.3333, 2e-12), equations.miller_buffer_pole(100e-6, 0.4e-12)
    assert after[0] < before[0] / 100
    assert after[1] > before[1] * 30


def test_miller_capacitance_by_hand():
    # one pole at 1e7 rad/s and no zero: 60 degrees needs wc = 1e7 tan(30), so Cc = beta1 gm1 / wc
    cc = equations.miller_capacitance(0.5, 20e-6, 1.0, [1e7], 0.0, 60.0)
    assert cc == pytest.approx(1e-5 / (1e7 * math.tan(math.radians(30))), rel=1e-6)


def test_miller_capacitance_meets_the_margin_with_a_zero():
    cc = equations.miller_capacitance(0.5, 20e-6, 0.9, [2.5e8, 2e7], 100e-6, 55.0)
    margin = equations.phase_margin(0.5 * 20e-6 * 0.9 / cc, [2.5e8, 2e7], [100e-6 / cc])
    assert margin == pytest.approx(55.0, abs=1e-3)
    smaller = 0.99 * cc
    assert equations.phase_margin(0.5 * 20e-6 * 0.9 / smaller, [2.5e8, 2e7], [100e-6 / smaller]) < 55.0


def test_miller_capacitance_out_of_reach():
    with pytest.raises(ValueError, match="no Cc up to"):
        equations.miller_capacitance(0.5, 20e-6, 1.0, [1e3], 0.0, 89.0, cc_max=1e-12)
