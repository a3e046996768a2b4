import math

import numpy as np
import pytest

from model import equations as eq

# a hand-worked notch: L2 2.7 nH at Q 10 (4.139 ohm at 2.44 GHz), C_eq 2.8 pF,
# C_par 2.7 pF and g_in2 40 mS
L2 = 2.7e-9
C_EQ = 2.8e-12
C_PAR = 2.7e-12
R2 = 4.1394
G_IN2 = 0.04


def test_series_zero_and_parallel_pole():
    # 1 / (2 pi sqrt(7.56e-21)) and sqrt((1/2.7p + 1/2.8p) / 2.7n) / (2 pi)
    assert eq.f_image(L2, C_EQ) == pytest.approx(1.83046e9, rel=1e-5)
    assert eq.f_wanted(L2, C_PAR, C_EQ) == pytest.approx(2.61251e9, rel=1e-5)


def test_lossless_z_b_is_eq_1():
    s = 2j * math.pi * 2.44e9
    assert eq.z_b(s, C_PAR, L2, C_EQ) == pytest.approx(72.1461j, rel=1e-5)


def test_notch_at_the_series_zero_leaves_the_coil_loss():
    # at the zero the branch is R2 alone, so the share is
    # 0.04 / |0.04 + 1/4.1394 + j 2 pi 1.83046 GHz 2.7 pF| = 0.04 / |0.28158 + 0.031053j|
    s = 2j * math.pi * 1.83046e9
    share = eq.notch_transfer(s, G_IN2, C_PAR, L2, C_EQ, r2=R2)
    assert abs(share) == pytest.approx(0.14120, rel=1e-3)


def test_notch_without_loss_is_total():
    s = 2j * math.pi * eq.f_image(L2, C_EQ)
    assert abs(eq.notch_transfer(s, G_IN2, C_PAR, L2, C_EQ)) < 1e-6


def test_node_c_conductance_fills_the_notch():
    s = 2j * math.pi * eq.f_image(L2, C_EQ)
    lossless = abs(eq.notch_transfer(s, G_IN2, C_PAR, L2, C_EQ, r2=R2))
    shunted = abs(eq.notch_transfer(s, G_IN2, C_PAR, L2, C_EQ, r2=R2, g_c=1 / 55.0))
    assert shunted > lossless


def test_friis_two_stages():
    # 3 dB, then 10 dB behind 20 dB of gain: 2 + 9 / 100
    assert eq.friis([2.0, 10.0], [100.0, 1.0]) == pytest.approx(2.09)


def test_friis_three_stages():
    # 2 + 9 / 10 + 3 / (10 * 5)
    assert eq.friis([2.0, 10.0, 4.0], [10.0, 5.0, 1.0]) == pytest.approx(2.96)


def test_noise_factor_of_a_matched_resistor():
    density = 4 * 1.380649e-23 * 290 * 50
    assert eq.noise_factor_of_density(density) == pytest.approx(2.0)


def test_input_p1db_of_a_known_cubic():
    # y = 10 x - 1000 x^3 loses 1 dB where 0.75 * 1000 x^2 / 10 = 1 - 10^(-1/20),
    # at x = 0.038079
    amplitudes = np.geomspace(1e-4, 0.06, 400)
    gains = eq.cubic_gain(10.0, -1000.0, amplitudes)
    assert eq.one_db_point(amplitudes, gains) == pytest.approx(0.038079, rel=2e-3)


def test_p1db_refuses_a_curve_that_does_not_compress():
    amplitudes = np.geomspace(1e-4, 0.01, 20)
    with pytest.raises(ValueError, match="stays within 1 dB"):
        eq.one_db_point(amplitudes, eq.cubic_gain(10.0, -1000.0, amplitudes))


def test_dbm_and_amplitude():
    # 1 mV available into 50 ohm is 1e-8 W
    assert eq.dbm_of_amplitude(1e-3) == pytest.approx(-50.0)
    assert eq.amplitude_of_dbm(-35.0) == pytest.approx(5.6234e-3, rel=1e-4)


def test_chain_of_flat_blocks_is_the_product():
    lna = (np.array([1e-3, 1e-1]), np.array([1.0, 1.0]))
    mixer = (np.array([1e-3, 10.0]), np.array([1.0, 1.0]))
    assert eq.chain_gain(0.01, (8.0, 1.5), lna, mixer) == pytest.approx(12.0)


def test_chain_takes_the_mixer_curve_at_the_lna_output():
    lna = (np.array([1e-3, 1e-1]), np.array([1.0, 1.0]))
    # the mixer loses half its gain by 0.2 V
    mixer = (np.array([0.02, 0.2]), np.array([1.0, 0.5]))
    assert eq.chain_gain(0.025, (8.0, 1.0), lna, mixer) == pytest.approx(4.0)


def test_compression_curve_ends_where_it_was_measured():
    with pytest.raises(ValueError, match="above the last measured point"):
        eq.compressed(np.array([1e-3, 1e-2]), np.array([1.0, 0.9]), 0.05)


def test_lna_transfer_without_feedback():
    # y12 = 0: v_b = -i_b / y_b and v_out = -(i_out + y21 v_b) / y_out
    v_b, v_out = eq.lna_transfer(1e-3, 0.0, 0.02 + 0.01j, 0.0, -0.04, 0.005)
    assert v_b == pytest.approx(-1e-3 / (0.02 + 0.01j))
    assert v_out == pytest.approx(0.04 * v_b / 0.005)


def test_load_tank_resonates():
    l_d = 1.32e-9
    c = 2.8e-12
    f0 = 1 / (2 * math.pi * math.sqrt(l_d * c))
    s = 2j * math.pi * f0
    # a lossless coil against C alone is open at resonance
    assert abs(eq.load_tank(s, l_d, 0.0, s * c)) > 1e9


def test_s11_of_a_matched_input():
    network = eq.s11(np.array([2.4e9, 2.48e9]), np.array([50.0, 100.0]))
    assert network.s[:, 0, 0] == pytest.approx([0.0, 1 / 3])


def test_input_p1db_from_points_5_db_apart():
    # the chain runs' grid; a cubic whose 1 dB point is at -22 dBm (25.1 mV available)
    a1 = 10.0
    a3 = -0.1449 * a1 / eq.amplitude_of_dbm(-22.0) ** 2
    amplitudes = eq.amplitude_of_dbm(np.arange(-50.0, -14.0, 5.0))
    point = eq.one_db_point(amplitudes, eq.cubic_gain(a1, a3, amplitudes))
    assert eq.dbm_of_amplitude(point) == pytest.approx(-22.0, abs=0.1)


def test_expansion_counts_as_leaving_1_db():
    # a gain that sags 0.5 dB and then rises, as the low-gain mode's cascode starts to conduct
    amplitudes = eq.amplitude_of_dbm(np.array([-40.0, -20.0, -10.0, -5.0, 0.0]))
    deviation_db = np.array([0.0, -0.2, -0.5, 0.5, 3.0])
    point = eq.one_db_point(amplitudes, 10 ** (deviation_db / 20))
    assert -5.0 < eq.dbm_of_amplitude(point) < 0.0
