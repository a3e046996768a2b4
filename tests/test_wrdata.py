import numpy as np
import pytest

from rfmeas import MeasurementError, need, read_wrdata, tone_amplitude


def test_transient_vectors_are_real_columns(run_deck):
    folder = run_deck("wrdata_format.cir")
    data = read_wrdata(folder / "wrdata_tran.txt")

    assert list(data) == ["time", "v(in)", "v(out)"]
    assert all(not np.iscomplexobj(column) for column in data.values())
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(20e-9)
    assert np.all(np.diff(data["time"]) > 0)


def test_transient_tone_through_rc(run_deck):
    folder = run_deck("wrdata_format.cir")
    data = read_wrdata(folder / "wrdata_tran.txt")
    time = need(data, "time")

    # one 100 MHz period after 20 time constants
    expected = 1.0 / np.hypot(1.0, 2 * np.pi * 100e6 * 50 * 10e-12)
    source = tone_amplitude(time, need(data, "v(in)"), 100e6, 10e-9, 20e-9)
    output = tone_amplitude(time, need(data, "v(out)"), 100e6, 10e-9, 20e-9)
    assert source == pytest.approx(1.0, rel=1e-3)
    assert output == pytest.approx(expected, rel=1e-3)


def test_ac_vectors_are_complex(run_deck):
    folder = run_deck("wrdata_format.cir")
    data = read_wrdata(folder / "wrdata_ac.txt")

    assert list(data) == ["frequency", "v(out)", "gain_db"]
    freq = data["frequency"]
    assert not np.iscomplexobj(freq)
    assert not np.iscomplexobj(data["gain_db"])

    expected = 1.0 / (1.0 + 2j * np.pi * freq * 50 * 10e-12)
    assert np.iscomplexobj(data["v(out)"])
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-6)
    np.testing.assert_allclose(data["gain_db"], 20 * np.log10(np.abs(expected)), atol=1e-6)


def test_need_names_missing_vector():
    data = {"time": np.zeros(3)}
    with pytest.raises(MeasurementError, match=r"no vector 'v\(out\)' \(available: time\)"):
        need(data, "v(out)")


def test_need_names_the_file(run_deck):
    folder = run_deck("wrdata_format.cir")
    data = read_wrdata(folder / "wrdata_ac.txt")
    with pytest.raises(MeasurementError, match=r"wrdata_ac\.txt: no vector 'v\(in\)'"):
        need(data, "v(in)")


def test_need_accepts_upper_case_name():
    data = {"v(out)": np.ones(2)}
    assert need(data, "V(OUT)") is data["v(out)"]


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", r"missing\.txt: file not found"),
        ("empty.txt", r"empty\.txt: file is empty"),
        ("header_only.txt", r"header_only\.txt: no data rows"),
        ("garbled_text.txt", r"garbled_text\.txt: line 4 has a non-numeric value 'v\(out\)'"),
        ("garbled_columns.txt", r"garbled_columns\.txt: line 5 has 2 columns, expected 3"),
        ("nan_value.txt", r"nan_value\.txt: line 3 has nan in vector 'v\(out\)'"),
        ("no_header.txt", r"no_header\.txt: no vector names.*wr_vecnames"),
        ("repeated_scale.txt", r"repeated_scale\.txt: vector 'frequency' appears more than once"),
    ],
)
def test_bad_files_are_reported(cases, name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(cases / name)

