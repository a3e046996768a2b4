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


def test_cut_inside_the_last_number(run_deck, tmp_path):
    folder = run_deck("wrdata_format.cir")
    text = (folder / "wrdata_tran.txt").read_text()
    lines = text.splitlines(keepends=True)
    whole = read_wrdata(folder / "wrdata_tran.txt")
    assert whole["time"][-1] == pytest.approx(20e-9)

    # every cut from the first digit of the last field to its trailing space
    body = text.rstrip("\n")
    last = body.rsplit(None, 1)[1]
    start = body.rindex(last)
    cut = tmp_path / "cut.txt"
    unended = rf"cut\.txt: line {len(lines)} does not end in a newline"
    for end in range(start + 1, len(body) + 1):
        cut.write_text(body[:end])
        with pytest.raises(MeasurementError, match=unended):
            read_wrdata(cut)

    # a shortened number still reads as a float, so its form must give it away
    # once something has ended the line
    assert np.isfinite(float(last[:6]))
    assert last.startswith("-")
    malformed = rf"cut\.txt: line {len(lines)} has (a non-numeric value )?'-[.0-9e-]*'"
    for end in range(start + 1, start + len(last)):
        cut.write_text(body[:end] + "\n")
        with pytest.raises(MeasurementError, match=malformed):
            read_wrdata(cut)

    # a cut between lines leaves a shorter but sound file
    cut.write_text("".join(lines[:-1]))
    shorter = read_wrdata(cut)
    assert shorter["time"].size == whole["time"].size - 1
    np.testing.assert_array_equal(shorter["v(out)"], whole["v(out)"][:-1])


def test_cut_number_from_a_small_file(cases, tmp_path):
    with pytest.raises(MeasurementError, match=r"cut_number\.txt: line 4 does not end in a newline"):
        read_wrdata(cases / "cut_number.txt")

    ended = tmp_path / "ended.txt"
    ended.write_text((cases / "cut_number.txt").read_text() + "\n")
    with pytest.raises(
        MeasurementError,
        match=r"ended\.txt: line 4 has '1\.2345' in vector 'v\(out\)', not in wrdata's form",
    ):
        read_wrdata(ended)


def test_number_form_follows_numdgt(tmp_path):
    # 15 digits, as written with set numdgt=15
    path = tmp_path / "fine.txt"
    path.write_text(
        " time                   v(out)                \n"
        " 0.000000000000000e+00  1.000000000000000e+00 \n"
        " 1.000000000000000e-12 -2.500000000000001e-01 \n"
    )
    assert read_wrdata(path)["v(out)"][1] == -0.2500000000000001

    # one field with fewer digits than the rest is refused
    path.write_text(path.read_text().replace("-2.500000000000001e-01", "-2.50000000000e-01"))
    message = r"line 3 has '-2\.50000000000e-01' in vector 'v\(out\)'"
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


@pytest.mark.parametrize(
    "name, scale, columns",
    [
        ("tran_multiscale.txt", "time", "1 and 3"),
        ("tran_named_scale.txt", "time", "1 and 2"),
        ("ac_multiscale.txt", "frequency", "1 and 4"),
        ("ac_named_scale.txt", "frequency", "1 and 2, 3"),
    ],
)
def test_repeated_scale_from_ngspice(run_deck, name, scale, columns):
    folder = run_deck("wrdata_scale.cir")
    with pytest.raises(
        MeasurementError,
        match=rf"{name.replace('.', '[.]')}: vector '{scale}' appears more than once, "
        rf"as the scale in columns {columns} ",
    ):
        read_wrdata(folder / name)


def test_doubled_time_is_not_read_as_complex(cases):
    message = (
        r"doubled_time\.txt: vector 'time' appears more than once, "
        r"as the scale in columns 1 and 2 "
    )
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(cases / "doubled_time.txt")


def test_single_scale_keeps_complex_vectors(run_deck):
    folder = run_deck("wrdata_scale.cir")
    data = read_wrdata(folder / "ac_singlescale.txt")

    assert list(data) == ["frequency", "v(in)", "v(out)"]
    freq = data["frequency"]
    assert not np.iscomplexobj(freq)
    np.testing.assert_array_equal(data["v(in)"], np.ones(freq.size, dtype=complex))

    expected = 1.0 / (1.0 + 2j * np.pi * freq * 50 * 10e-12)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-6)
