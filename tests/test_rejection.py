import numpy as np
import pytest

from rfmeas import MeasurementError, need, notch_rejection_db, read_wrdata, rejection_db

SOURCE = 50.0
LOSS = 2.0
INDUCTANCE = 5e-9
CAPACITANCE = 1.5e-12
NOTCH = 1 / (2 * np.pi * np.sqrt(INDUCTANCE * CAPACITANCE))


def divider(f):
    omega = 2 * np.pi * f
    shunt = LOSS + 1j * (omega * INDUCTANCE - 1 / (omega * CAPACITANCE))
    return shunt / (SOURCE + shunt)


def test_rejection_db():
    assert rejection_db(12.0, -18.5) == 30.5
    assert rejection_db(-18.5, 12.0) == -30.5


def test_lc_notch_from_ngspice(run_deck):
    folder = run_deck("notch_ac.cir")
    data = read_wrdata(folder / "notch_ac.txt")
    freq = need(data, "frequency")
    h = need(data, "v(mid)")

    # at resonance only the loss resistor is left, |h| = 2 / 52
    expected = 20 * np.log10(abs(divider(2.44e9)) / (LOSS / (SOURCE + LOSS)))
    assert expected == pytest.approx(22.93, abs=0.01)
    assert notch_rejection_db(freq, h, 2.44e9, NOTCH) == pytest.approx(expected, abs=0.02)
    assert notch_rejection_db(freq, h, NOTCH, 2.44e9) == pytest.approx(-expected, abs=0.02)


def test_lc_notch_on_a_grid():
    freq = np.linspace(1e9, 3e9, 4001)
    h = divider(freq)
    for wanted, image in [(2.44e9, NOTCH), (2.44e9, 2.14e9), (1.2e9, 2.9e9)]:
        expected = 20 * np.log10(abs(divider(wanted)) / abs(divider(image)))
        assert notch_rejection_db(freq, h, wanted, image) == pytest.approx(expected, abs=0.01)


def test_notch_outside_sweep():
    freq = np.linspace(1e9, 3e9, 11)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        notch_rejection_db(freq, divider(freq), 2.44e9, 0.9e9)
