import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rfmeas import MeasurementError
from rfmeas.post import AVAILABLE, F_IF, F_LO, conversion, main, match, response

from support import figures, write_wrdata


def uneven_time(stop=100e-9, step=4e-12):
    # a step that wanders between 0.5 and 1.5 times its mean
    rng = np.random.default_rng(7)
    steps = step * rng.uniform(0.5, 1.5, size=int(1.2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def write_run(folder, run, gain_db, lo_mv=0.0, t=None):
    t = uneven_time() if t is None else t
    amplitude = AVAILABLE[run] * 10 ** (gain_db / 20)
    v_if = amplitude * np.cos(2 * np.pi * F_IF * t)
    columns = {"time": t, "v(if_p)": 0.9 + v_if / 2, "v(if_n)": 0.9 - v_if / 2}
    if run == "hg_wanted":
        lo = lo_mv * 1e-3 * np.sin(2 * np.pi * F_LO * t)
        columns["v(mix_p)"] = 1.4 + lo / 2
        columns["v(mix_n)"] = 1.4 - lo / 2
        columns["i(vdd)"] = np.full_like(t, -5e-3)
        columns["v(vdd)"] = np.full_like(t, 1.8)
    if run == "lg_wanted":
        columns["i(vdd)"] = np.full_like(t, -6e-3)
        columns["v(vdd)"] = np.full_like(t, 1.7)
    write_wrdata(folder / f"{run}.txt", columns)


def test_conversion_figures(tmp_path, capsys):
    gains = {
        "hg_wanted": 25.0, "hg_image": 1.0, "hg_strong": 24.9, "hg_35dbm": 24.5,
        "lg_wanted": 3.0, "lg_image": -15.0, "lg_0dbm": 4.5,
    }
    for run, gain in gains.items():
        write_run(tmp_path, run, gain, lo_mv=40.0)
    conversion(tmp_path)
    values = figures(capsys.readouterr().out)

    assert values["cg_hg_db"] == pytest.approx(25.0, abs=0.01)
    assert values["cg_lg_db"] == pytest.approx(3.0, abs=0.01)
    assert values["image_rejection_hg_db"] == pytest.approx(24.0, abs=0.02)
    assert values["image_rejection_lg_db"] == pytest.approx(18.0, abs=0.02)
    # the row takes the lower of the two modes
    assert values["image_rejection_db"] == pytest.approx(18.0, abs=0.02)
    assert values["gain_step_db"] == pytest.approx(22.0, abs=0.02)
    assert values["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert values["power_lg_mw"] == pytest.approx(10.2, rel=1e-3)
    assert values["cg_compression_db"] == pytest.approx(0.1, abs=0.01)
    assert values["cg_compression_35dbm_db"] == pytest.approx(0.5, abs=0.01)
    assert values["lo_residue_mv"] == pytest.approx(40.0, rel=2e-3)
    assert values["cg_lg_expansion_db"] == pytest.approx(1.5, abs=0.01)


def test_conversion_lower_rejection_in_high_gain(tmp_path, capsys):
    gains = {
        "hg_wanted": 25.0, "hg_image": 10.0, "hg_strong": 25.0, "hg_35dbm": 25.0,
        "lg_wanted": 3.0, "lg_image": -20.0, "lg_0dbm": -1.0,
    }
    for run, gain in gains.items():
        write_run(tmp_path, run, gain)
    conversion(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["image_rejection_db"] == pytest.approx(15.0, abs=0.02)
    # compression at 0 dBm reads as a negative rise
    assert values["cg_lg_expansion_db"] == pytest.approx(-4.0, abs=0.02)


def test_match_worst_over_the_band(tmp_path, capsys):
    freq = np.linspace(2.40e9, 2.48e9, 9)
    # 100 ohm at the band's top edge of high gain, 50 ohm elsewhere
    z_hg = np.full(freq.size, 50.0 + 0j)
    z_hg[-1] = 100.0
    z_lg = np.full(freq.size, 50.0 + 0j)
    z_lg[0] = 25.0
    write_wrdata(tmp_path / "match_hg.txt", {"frequency": freq, "zin": z_hg})
    write_wrdata(tmp_path / "match_lg.txt", {"frequency": freq, "zin": z_lg})
    match(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["s11_hg_db"] == pytest.approx(-9.54, abs=0.01)
    assert values["s11_hg_worst_ghz"] == pytest.approx(2.48)
    assert values["s11_lg_db"] == pytest.approx(-9.54, abs=0.01)
    assert values["s11_lg_worst_ghz"] == pytest.approx(2.40)


def test_response_notch_and_rejection(tmp_path, capsys):
    freq = np.linspace(1e9, 4e9, 301)
    # a resonance at 2.44 GHz times a zero at 1.80 GHz
    peak = 1 / (1 + 1j * 5 * (freq / 2.44e9 - 2.44e9 / freq))
    zero = 0.05 + 1j * (freq / 1.8e9 - 1.8e9 / freq)
    gain = 8 * peak * zero
    write_wrdata(tmp_path / "response_hg.txt", {"frequency": freq, "gain": gain})
    write_wrdata(tmp_path / "response_lg.txt", {"frequency": freq, "gain": gain / 100})
    response(tmp_path)
    values = figures(capsys.readouterr().out)

    def expected(f):
        return 20 * math.log10(abs(8 / (1 + 5j * (f / 2.44e9 - 2.44e9 / f)) * (0.05 + 1j * (f / 1.8e9 - 1.8e9 / f))))

    assert values["notch_hg_ghz"] == pytest.approx(1.80, abs=0.01)
    assert values["lna_gain_hg_db"] == pytest.approx(expected(2.44e9), abs=0.01)
    assert values["lna_gain_lg_db"] == pytest.approx(expected(2.44e9) - 40, abs=0.01)
    assert values["lna_rejection_hg_db"] == pytest.approx(expected(2.44e9) - expected(1.84e9), abs=0.05)


def test_missing_run_fails(tmp_path, capsys):
    assert main(["post", "conversion", str(tmp_path)]) == 1
    assert "file not found" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert main(["post", "nobench"]) == 2


GAINS = {"hg_wanted": 25.0, "hg_image": 1.0, "hg_strong": 24.9, "hg_35dbm": 24.5, "lg_wanted": 3.0, "lg_image": -15.0, "lg_0dbm": 2.0}


def test_image_runs_name_the_image_tone(tmp_path, capsys):
    # 7 ps steps are short enough for the 2.14 GHz lo, not for the 2.44 GHz rf
    coarse = np.linspace(0.0, 100e-9, round(100e-9 / 7e-12) + 1)
    for run, gain in GAINS.items():
        write_run(tmp_path, run, gain, t=coarse if run.endswith("image") else None)
    conversion(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["image_rejection_hg_db"] == pytest.approx(24.0, abs=0.02)
    assert values["image_rejection_lg_db"] == pytest.approx(18.0, abs=0.02)

    write_run(tmp_path, "lg_wanted", GAINS["lg_wanted"], t=coarse)
    with pytest.raises(MeasurementError, match=r"too few points for a 2\.44e\+09 Hz tone"):
        conversion(tmp_path)


def cut_last_number(path):
    text = path.read_text()
    path.write_text(text[: text.rstrip().rindex("e")])


def double_the_scale(path):
    header, body = path.read_text().split("\n", 1)
    rows = [f" {line.split()[0]} {line}" for line in body.splitlines()]
    path.write_text(f" time {header}\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize(
    "spoil, message",
    [
        (cut_last_number, r"lg_image\.txt: line \d+ does not end in a newline"),
        (double_the_scale, r"lg_image\.txt: vector 'time' appears more than once"),
    ],
)
def test_spoiled_run_prints_no_figure(tmp_path, spoil, message):
    for run, gain in GAINS.items():
        write_run(tmp_path, run, gain)
    spoil(tmp_path / "lg_image.txt")
    result = subprocess.run(
        [sys.executable, "-m", "rfmeas.post", "conversion", str(tmp_path)],
        cwd=Path(__file__).parents[1],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(message, result.stderr)


def test_conversion_of_the_915_channel(tmp_path, capsys):
    # 130 ns holds the 66.7 ns window from 40 ns and the one 20 ns later
    t = uneven_time(stop=130e-9, step=8e-12)
    gains = {
        "hg_wanted": 22.0, "hg_image": -9.0, "hg_strong": 21.9, "hg_35dbm": 21.0,
        "lg_wanted": -5.0, "lg_image": -40.0, "lg_0dbm": -6.0,
    }
    for run, gain in gains.items():
        amplitude = AVAILABLE[run] * 10 ** (gain / 20)
        v_if = amplitude * np.cos(2 * np.pi * F_IF * t)
        columns = {"time": t, "v(if_p)": 0.9 + v_if / 2, "v(if_n)": 0.9 - v_if / 2}
        if run in ("hg_wanted", "lg_wanted"):
            lo = 30e-3 * np.sin(2 * np.pi * 615e6 * t)
            columns["v(mix_p)"] = 1.4 + lo / 2
            columns["v(mix_n)"] = 1.4 - lo / 2
            columns["i(vdd)"] = np.full_like(t, -5e-3)
            columns["v(vdd)"] = np.full_like(t, 1.8)
        write_wrdata(tmp_path / f"{run}.txt", columns)
    assert main(["post", "conversion_915", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["cg_hg_db"] == pytest.approx(22.0, abs=0.01)
    assert values["image_rejection_db"] == pytest.approx(31.0, abs=0.02)
    assert values["gain_step_db"] == pytest.approx(27.0, abs=0.02)
    assert values["lo_residue_mv"] == pytest.approx(30.0, rel=2e-3)
    assert values["cg_window_shift_db"] < 0.01

