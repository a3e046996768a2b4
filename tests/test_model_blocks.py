import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model import equations as eq
from model import sweeps
from rfmeas.errors import MeasurementError
from support import write_wrdata

ROOT = Path(__file__).resolve().parent.parent


def corner(folder):
    return blocks.Corner(folder, Path("/header.spice"), Path("/cells.spice"), 1.8)


def element_names(deck):
    return {line.split()[0].lower() for line in deck.splitlines() if line.strip() and not line.startswith("+")}


def load_datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# replayed lna runs
def write_lna_runs(folder, mode, deviation_db):
    """A finished lna run whose gain to lna_out is 0.1 times 10^(deviation / 20) at each level."""
    (folder / f"lna_{mode}.log").write_text("tran done\n")
    t = np.arange(0.0, 80e-9 + 1e-15, 5e-12)
    amplitudes = eq.amplitude_of_dbm(blocks.LNA_LEVELS[mode])
    for index, (amplitude, deviation) in enumerate(zip(amplitudes, deviation_db)):
        at_lna = 0.1 * 10 ** (deviation / 20) * amplitude
        write_wrdata(folder / f"lna_{mode}_{index}.txt",
                     {"time": t, "v(lna_out)": 1.2 + at_lna * np.sin(2 * math.pi * 2.44e9 * t)})


@pytest.fixture
def replay(monkeypatch):
    monkeypatch.setattr(blocks, "REPLAY", True)


def test_lna_run_gives_its_gain_against_available_amplitude(tmp_path, replay):
    deviation = np.linspace(0.0, -3.0, len(blocks.LNA_LEVELS["lg"]))
    write_lna_runs(tmp_path, "lg", deviation)
    amplitudes, gains = blocks.lna_compression(corner(tmp_path), "lg")
    assert eq.dbm_of_amplitude(amplitudes) == pytest.approx(blocks.LNA_LEVELS["lg"])
    assert eq.db20(gains / 0.1) == pytest.approx(deviation, abs=0.01)


def test_lna_run_with_a_missing_level_fails(tmp_path, replay):
    write_lna_runs(tmp_path, "hg", np.zeros(len(blocks.LNA_LEVELS["hg"])))
    (tmp_path / "lna_hg_3.txt").unlink()
    with pytest.raises(blocks.SimulationError, match="wrote no lna_hg_3.txt"):
        blocks.lna_compression(corner(tmp_path), "hg")


def test_lna_run_with_a_garbled_file_fails(tmp_path, replay):
    write_lna_runs(tmp_path, "hg", np.zeros(len(blocks.LNA_LEVELS["hg"])))
    (tmp_path / "lna_hg_0.txt").write_text("time v(lna_out)\n0.0 1.2\nnot a number\n")
    with pytest.raises(MeasurementError):
        blocks.lna_compression(corner(tmp_path), "hg")


def test_lna_run_with_an_error_in_its_log_fails(tmp_path, replay):
    write_lna_runs(tmp_path, "hg", np.zeros(len(blocks.LNA_LEVELS["hg"])))
    (tmp_path / "lna_hg.log").write_text("Error: singular matrix\n")
    with pytest.raises(blocks.SimulationError, match="singular matrix"):
        blocks.lna_compression(corner(tmp_path), "hg")


def test_low_gain_levels_reach_5_dbm_with_0_dbm_a_point():
    levels = blocks.LNA_LEVELS["lg"]
    assert levels[-1] == 5.0
    assert 0.0 in levels
    assert max(np.diff(levels)[levels.index(-8.0):]) <= 3.0


# decks
def test_lna_deck_keeps_the_mixer_and_holds_the_lo(tmp_path):
    deck = blocks.lna_circuit(corner(tmp_path), "lg")
    names = element_names(deck)
    assert {"xmixer", "xcore", "xl2", "xld"} <= names
    assert not {"xbuffer", "cifp", "cifn"} & names
    assert "vlop lo_p_src 0 dc 0" in deck.splitlines()
    assert "vlg low_gain_src 0 1.8" in deck.splitlines()


def test_coil_instances_can_be_cut(tmp_path):
    deck = blocks.top_level(corner(tmp_path), "hg", remove=("xl2",), replace={"xld": "vhold lna_out 0 dc 1.8"})
    names = element_names(deck)
    assert "xl2" not in names and "xld" not in names and "vhold" in names


def test_cutting_an_element_that_is_not_there_fails(tmp_path):
    with pytest.raises(blocks.SimulationError, match="no element named xl9"):
        blocks.top_level(corner(tmp_path), "hg", remove=("xl9",))


# compression page
def test_netlist_from_signoff_line():
    line = "Not a sign-off. Schematic of core, mixer, if_buffer; runs in build/sweeps/tt/spec"
    assert sweeps._netlist(line) == "schematic core, mixer and IF buffer"
    line = "Not a sign-off. Schematic of core_915, mixer, if_buffer; runs in build/sweeps/tt/spec"
    assert sweeps._netlist(line) == "extracted core, schematic mixer and IF buffer"
    assert sweeps._netlist("model tt: failed") is None


def test_relative_gain_at_a_point_and_between():
    levels = eq.amplitude_of_dbm(np.array([-40.0, -10.0, 0.0, 5.0]))
    gains = 10 ** (np.array([0.0, -1.0, -3.0, -6.0]) / 20)
    assert sweeps._relative_db(levels, gains, 0.0) == pytest.approx(-3.0)
    assert -3.0 > sweeps._relative_db(levels, gains, 2.5) > -6.0


# datasheet
def test_datasheet_levels_follow_the_conversion_bench():
    datasheet = load_datasheet()
    assert datasheet.level_dbm("hg_wanted") == "-50 dBm"
    assert datasheet.level_dbm("lg_wanted") == "-30 dBm"
    assert datasheet.level_dbm("lg_0dbm") == "0 dBm"
    low_gain = next(row for row in datasheet.CHARACTERISTICS if row[3] == "cg_lg_db")
    assert low_gain[1].startswith("-30 dBm")


def test_datasheet_refuses_an_unknown_run():
    with pytest.raises(KeyError, match="no run lg_strong"):
        load_datasheet().level_dbm("lg_strong")


def test_datasheet_mismatch_takes_the_gain_row_alone():
    # a values.csv with the 915 MHz gain and LO residue samples beside the 2.44 GHz gain
    datasheet = load_datasheet()
    name, count, low, high, mean, spread = datasheet.mismatch(
        datasheet.limits(), ROOT / "tests/cases/mismatch_values.csv")
    assert name == "conversion_gain_mismatch"
    assert (count, low, high) == (3, 18.5, 19.5)
    assert mean == pytest.approx(19.0)
    assert spread == pytest.approx(0.5)


def test_datasheet_mismatch_refuses_a_run_without_samples(tmp_path):
    datasheet = load_datasheet()
    empty = tmp_path / "values.csv"
    empty.write_text("row,where,value,unit,netlist\nconversion_gain,tt,19.0,dB,schematic\n")
    with pytest.raises(SystemExit, match="0 samples of row conversion_gain_mismatch"):
        datasheet.mismatch(datasheet.limits(), empty)


def test_datasheet_needs_the_response_run(tmp_path, monkeypatch):
    datasheet = load_datasheet()
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(datasheet, "RESPONSE", tmp_path / "response")
    with pytest.raises(SystemExit, match="response --corner tt"):
        datasheet.notch_response()
    (tmp_path / "response").mkdir()
    (tmp_path / "response/post.log").write_text("lna_gain_hg_db = 20.1\nnotch_hg_ghz = 1.72\n")
    assert datasheet.notch_response() == pytest.approx(1.72)
