import importlib.util
from pathlib import Path

import numpy as np
import pytest

from support import figures, write_wrdata

SCRIPT = Path(__file__).resolve().parent.parent / "doc/kick.py"
spec = importlib.util.spec_from_file_location("kick", SCRIPT)
kick = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kick)

REST = 1.36


def gate(amplitude, decay, freq):
    """Kicked gate: a ring on top of the slow recovery through the feed."""
    t = np.arange(0.0, 201e-9, 2e-12)
    after = np.clip(t - kick.KICK_AT, 0.0, None)
    kicked = t >= kick.KICK_AT
    ring = amplitude * np.exp(-after / decay) * np.sin(2 * np.pi * freq * after)
    recovery = 0.1 * np.exp(-after / 60e-9)
    return t, REST + np.where(kicked, ring + recovery, 0.0)


def measured(tmp_path, capsys, t, v):
    write_wrdata(tmp_path / "kick.txt", {"time": t, kick.NET: v})
    kick.measure(tmp_path)
    return figures(capsys.readouterr().out)


def test_ring_down(tmp_path, capsys):
    values = measured(tmp_path, capsys, *gate(0.05, 20e-9, 12e9))
    assert values["rings_down"] == 1
    # 50 mV falls to 1 mV after 20 ns x ln(50)
    assert values["ringdown_ns"] == pytest.approx(20 * np.log(50), abs=0.5)
    assert values["ring_ghz"] == pytest.approx(12, abs=0.05)


def test_sustained_ring(tmp_path, capsys):
    values = measured(tmp_path, capsys, *gate(0.1, 1.0, 16e9))
    assert values["rings_down"] == 0
    assert "ringdown_ns" not in values
    assert values["ring_ghz"] == pytest.approx(16, abs=0.05)
    # the recovery still moves the gate by 1.7 mV across the late window
    assert values["late_pp_mv"] == pytest.approx(201.7, abs=0.5)


def test_run_too_short(tmp_path, capsys):
    t, v = gate(0.05, 20e-9, 12e9)
    inside = t <= 150e-9
    with pytest.raises(kick.MeasurementError):
        measured(tmp_path, capsys, t[inside], v[inside])
