import numpy as np
import pytest

from rfmeas import MeasurementError, mu, mu_min, s_from_y, s_from_z

ATTENUATOR = np.array([[0.0, 0.5], [0.5, 0.0]])


def test_matched_attenuator_is_stable():
    # S11 = 0, so mu = 1 / |S12 S21| = 4
    assert mu(ATTENUATOR) == pytest.approx([4.0])


def test_active_two_port_is_unstable():
    # D = 0.25 - 0.81 = -0.56, mu = 0.75 / (|0.5 + 0.28| + 0.81)
    s = np.array([[0.5, 0.9], [0.9, 0.5]])
    assert mu(s) == pytest.approx([0.75 / 1.59])


def test_feedback_amplifier_is_unstable():
    # matched ports, mu = 1 / |S12 S21| = 1 / (0.2 * 10)
    s = np.array([[0.0, 0.2], [10.0, 0.0]])
    assert mu(s) == pytest.approx([0.5])


def test_mu_is_not_symmetric_in_ports():
    # mu uses S11 only, so swapping the ports changes it
    s = np.array([[0.5, 0.1], [2.0, 0.0]])
    swapped = np.array([[0.0, 2.0], [0.1, 0.5]])
    assert mu(s) == pytest.approx([0.75 / (0.1 + 0.2)])
    assert mu(swapped) == pytest.approx([1.0 / (0.5 + 0.2)])


def test_mu_min_finds_frequency():
    freq = np.array([1e9, 2e9, 3e9])
    s = np.stack([ATTENUATOR, np.array([[0.0, 0.2], [10.0, 0.0]]), ATTENUATOR])
    assert mu_min(freq, s) == (pytest.approx(0.5), 2e9)


def test_s_from_t_pad_impedances():
    # 6 dB T pad, 50/3 ohm arms and 200/3 ohm shunt
    z = np.array([[250 / 3, 200 / 3], [200 / 3, 250 / 3]])
    s = s_from_z(z)
    np.testing.assert_allclose(s[0], ATTENUATOR, atol=1e-12)
    assert mu(s) == pytest.approx([4.0])


def test_s_from_pi_pad_admittances():
    # 6 dB pi pad, 150 ohm shunts and 37.5 ohm series arm
    y = np.array([[1 / 30, -1 / 37.5], [-1 / 37.5, 1 / 30]])
    np.testing.assert_allclose(s_from_y(y)[0], ATTENUATOR, atol=1e-12)


def test_s_from_z_reference():
    # 100 ohm in series as a T of two 50 ohm arms and a near-open shunt,
    # S11 = 100 / (100 + 2 z0)
    shunt = 1e9
    z = np.array([[shunt + 50.0, shunt], [shunt, shunt + 50.0]])
    assert s_from_z(z)[0, 0, 0] == pytest.approx(0.5, abs=1e-6)
    assert s_from_z(z, z0=25.0)[0, 0, 0] == pytest.approx(100 / 150, abs=1e-6)


def test_bad_shape():
    with pytest.raises(MeasurementError, match=r"shape \(n, 2, 2\)"):
        mu(np.zeros((3, 3)))
