import numpy as np
import pytest

from rfmeas import MeasurementError, need, tone_amplitude
from rfmeas.rawfile import read_raw


def test_binary_raw_of_rc(run_deck):
    data = read_raw(run_deck("raw_binary.cir") / "rc.raw")
    assert list(data) == ["time", "v(in)", "v(out)"]
    time = need(data, "time")
    assert time[-1] == pytest.approx(20e-9)
    expected = 1.0 / np.hypot(1.0, 2 * np.pi * 100e6 * 50 * 10e-12)
    output = tone_amplitude(time, need(data, "v(out)"), 100e6, 10e-9, 20e-9)
    assert output == pytest.approx(expected, rel=1e-3)


def test_cut_raw_fails(run_deck):
    path = run_deck("raw_binary.cir") / "rc.raw"
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(MeasurementError, match="cut short"):
        read_raw(path)


def test_ascii_raw_is_refused(run_deck):
    with pytest.raises(MeasurementError, match="not a binary raw file"):
        read_raw(run_deck("raw_binary.cir") / "rc_ascii.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_raw(tmp_path / "none.raw")


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\tx\tv(a)\tvoltage\nBinary:\n" + bytes(16))
    with pytest.raises(MeasurementError, match="garbled variable line"):
        read_raw(path)
