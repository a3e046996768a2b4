import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, blocks, frontend
from model import equations as eq
from model.channels import CHANNELS
from rfmeas.errors import MeasurementError
from support import write_wrdata

CHANNEL = CHANNELS["915"]


def corner(folder):
    return blocks.Corner(folder, Path("/header.spice"), Path("/cells.spice"), 1.8)


def element_names(deck):
    return {line.split()[0].lower() for line in deck.splitlines() if line.strip() and not line.startswith("+")}


@pytest.fixture
def replay(monkeypatch):
    monkeypatch.setattr(blocks, "REPLAY", True)


# channel description
@pytest.mark.parametrize("name", ["2g44", "915"])
def test_tones_fall_on_the_sweep_grid(name):
    channel = CHANNELS[name]
    points, first, last = channel.sweep
    grid = np.linspace(first, last, points)
    for tone in (channel.wanted, channel.image, channel.lo, 300e6):
        if tone >= first:
            assert np.min(np.abs(grid - tone)) < 1.0


def test_915_window_holds_whole_periods_and_fits_the_run():
    start, stop = CHANNEL.window
    for tone in (915e6, 615e6, 315e6, 300e6):
        assert (stop - start) * tone == pytest.approx(round((stop - start) * tone), abs=1e-6)
    assert stop < CHANNEL.stop


# coils
def test_coil_with_its_own_q_frequency(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend, "ROOT", tmp_path)
    (tmp_path / "top.spice").write_text(
        "* coils\nxl2915 a b coil l=17n q=10 f=915e6\nxld a b coil l=1.32n q=10\n"
    )
    assert frontend.coil("xl2915", "top.spice") == pytest.approx((17e-9, 10.0, 915e6))
    assert frontend.coil("xld", "top.spice") == pytest.approx((1.32e-9, 10.0, 2.44e9))


def test_coil_loss_at_915_mhz():
    # 2 pi 915 MHz 17 nH / 10
    assert eq.coil_loss(17e-9, 10.0, 915e6) == pytest.approx(9.7736, rel=1e-4)


def test_missing_or_garbled_coil_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend, "ROOT", tmp_path)
    (tmp_path / "top.spice").write_text("xl2915 a b coil l=seventeen q=10 f=915e6\n")
    with pytest.raises(ValueError, match="no l= and q="):
        frontend.coil("xl2915", "top.spice")
    with pytest.raises(ValueError, match="no coil xld915"):
        frontend.coil("xld915", "top.spice")


# notch with an element across the coil
def test_bridge_equal_to_the_coil_halves_it():
    s = 2j * math.pi * 915e6
    bridged = eq.z_b(s, 2e-12, 17e-9, 15e-12, y_bridge=1 / (s * 17e-9))
    assert bridged == pytest.approx(eq.z_b(s, 2e-12, 8.5e-9, 15e-12))


def test_resistor_across_a_lossy_coil():
    # 17 nH at Q 10 (9.7736 ohm) with 45 ohm across it, C_eq 15 pF below and
    # C_par 2 pF at node B, all at 915 MHz
    s = 2j * math.pi * 915e6
    coil = s * 17e-9 + 9.7736
    parallel = coil * 45 / (coil + 45)
    expected = 1 / (s * 2e-12 + 1 / (parallel + 1 / (s * 15e-12)))
    assert eq.z_b(s, 2e-12, 17e-9, 15e-12, r2=9.7736, y_bridge=1 / 45) == pytest.approx(expected)


def test_lna_places_the_core_bridge_beside_the_coil():
    # a cut whose only path between node B and node C is 45 ohm
    freq = np.array([315e6, 915e6])
    omega = 2 * math.pi * freq
    bridge = 1 / 45
    y = np.zeros((2, 2, 2), dtype=complex)
    y[:, 0, 0] = 0.04 + 1j * omega * 2e-12 + bridge
    y[:, 1, 1] = 0.01
    small = blocks.SmallSignal(
        freq, np.full(2, 50.0 + 0j), np.zeros((2, 2), dtype=complex), y,
        1j * omega * 15e-12 + bridge, np.full(2, -bridge, dtype=complex),
    )
    lna = frontend.Lna(small, CHANNEL)
    assert lna.c_par == pytest.approx([2e-12, 2e-12])
    assert lna.g_in2 == pytest.approx([0.04, 0.04])
    assert lna.c_eq == pytest.approx([15e-12, 15e-12])
    s = 2j * math.pi * freq
    expected = eq.z_b(s, 2e-12, lna.l2, 15e-12, r2=lna.r2, y_bridge=bridge)
    assert lna.z_b() == pytest.approx(expected)


# decks
def test_915_deck_takes_the_channel_top_level(tmp_path):
    deck = blocks.top_level(corner(tmp_path), "hg", channel=CHANNEL)
    names = element_names(deck)
    assert {"xcore_915", "xmixer_915", "xl2915", "xld915", "vlo915p", "rterm_rf"} <= names
    assert not any(line.startswith(".include") and "core_915.spice" in line for line in deck.splitlines())
    assert "vband band_915_src 0 {vdd}" in deck.splitlines()


def test_915_lna_deck_holds_its_own_lo(tmp_path):
    deck = blocks.lna_circuit(corner(tmp_path), "lg", channel=CHANNEL)
    lines = deck.splitlines()
    assert "vlo915p lo_915_p_src 0 dc 0" in lines
    assert "vlo915n lo_915_n_src 0 dc 0" in lines
    assert not {"xbuffer", "cifp", "cifn"} & element_names(deck)
    assert "vlg low_gain_src 0 1.8" in lines


# replayed runs of the 915 MHz channel
def write_mixer_runs(folder, gains, image_gain, residue):
    """A finished mixer run: the IF at each drive times its gain, and the LO at the buffer input."""
    (folder / "mixer.log").write_text("tran done\n")
    t = np.arange(0.0, 110e-9 + 1e-15, 10e-12)
    drives = [*blocks.MIXER_DRIVE, blocks.MIXER_DRIVE[0]]
    for index, (drive, gain) in enumerate(zip(drives, [*gains, image_gain])):
        v_if = gain * drive * np.sin(2 * math.pi * 300e6 * t)
        lo = residue * np.sin(2 * math.pi * 615e6 * t)
        write_wrdata(folder / f"mixer_{index}.txt", {
            "time": t, "v(if_p)": 1.0 + v_if / 2, "v(if_n)": 1.0 - v_if / 2,
            "v(mix_p)": 1.2 + lo / 2, "v(mix_n)": 1.2 - lo / 2,
        })


def test_915_mixer_run_gives_gain_image_and_residue(tmp_path, replay):
    gains = np.linspace(1.2, 0.8, len(blocks.MIXER_DRIVE))
    write_mixer_runs(tmp_path, gains, 1.1, 0.4e-3)
    block = blocks.mixer_buffer(corner(tmp_path), CHANNEL)
    assert block.drive == pytest.approx(blocks.MIXER_DRIVE)
    assert block.gain == pytest.approx(gains, rel=1e-3)
    assert block.image_gain == pytest.approx(1.1, rel=1e-3)
    assert block.lo_residue == pytest.approx(0.4e-3, rel=1e-3)


def test_915_mixer_run_cut_short_fails(tmp_path, replay):
    write_mixer_runs(tmp_path, np.ones(len(blocks.MIXER_DRIVE)), 1.0, 0.0)
    (tmp_path / "mixer_2.txt").write_text("time v(if_p)\n0.0 1.0\n1e-9 1.0\n")
    with pytest.raises(MeasurementError):
        blocks.mixer_buffer(corner(tmp_path), CHANNEL)


def test_915_lna_run_is_read_over_its_own_window(tmp_path, replay):
    (tmp_path / "lna_hg.log").write_text("tran done\n")
    t = np.arange(0.0, 110e-9 + 1e-15, 10e-12)
    amplitudes = eq.amplitude_of_dbm(blocks.LNA_LEVELS["hg"])
    for index, amplitude in enumerate(amplitudes):
        # a 300 MHz tone beside it, orthogonal over the 66.7 ns window
        v = 1.2 + 8 * amplitude * np.sin(2 * math.pi * 915e6 * t) + 0.05 * np.sin(2 * math.pi * 300e6 * t)
        write_wrdata(tmp_path / f"lna_hg_{index}.txt", {"time": t, "v(lna_out_915)": v})
    levels, gains = blocks.lna_compression(corner(tmp_path), "hg", CHANNEL)
    assert levels == pytest.approx(amplitudes)
    assert gains == pytest.approx(8.0, rel=1e-3)


# command line
def test_bench_refuses_an_unknown_channel(capsys):
    assert bench.main(["868"]) == 2
    assert "usage" in capsys.readouterr().err


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["915"]) == 1
    assert "not set: SIGNOFF_DIR" in capsys.readouterr().err
