import math
from pathlib import Path

import numpy as np
import pytest

from rfmeas import MeasurementError
from rfmeas.modeswitch import (
    STRIDE,
    TOLERANCE_DB,
    WINDOW,
    droop,
    edge_starts,
    least_current_ratio,
    mode_switch,
    logic_edges,
    power_up,
    peak_device_voltage,
    settling_time,
)

from support import figures, write_raw, write_wrdata

F_IF = 0.30e9
# short enough for the 2.44 GHz rf that the if tone is measured beside
STEP = 5e-12
TO_LOW = 20e-9
TO_HIGH = 420e-9
END = 820e-9


def crossing(tau, excess):
    """Time for 1 + excess * exp(-t / tau) to come within the tolerance of 1."""
    ratio = 10 ** (math.copysign(TOLERANCE_DB, excess) / 20)
    return tau * math.log(excess / (ratio - 1))


def decay(t, edge, tau, excess):
    after = np.clip(t - edge, 0.0, None)
    return 1.0 + np.where(t >= edge, excess * np.exp(-after / tau), 0.0)


@pytest.fixture
def time():
    return np.arange(round(END / STEP) + 1) * STEP


def if_tone(t, envelope, amplitude=40e-3):
    return amplitude * envelope * np.cos(2 * np.pi * F_IF * t)


def test_settling_of_exponential_envelope(time):
    tau = 50e-9
    expected = crossing(tau, 1.0)
    v_if = if_tone(time, decay(time, TO_LOW, tau, 1.0))
    i_m1 = np.full_like(time, 3e-3)
    settled = settling_time(time, v_if, i_m1, TO_LOW, TO_HIGH)
    # a window must lie wholly past the crossing, so the result trails it by up to one window
    assert expected <= settled <= expected + WINDOW + STRIDE


def test_settling_of_step_envelope(time):
    # twice the final amplitude for 300 ns after the edge
    envelope = np.where((time >= TO_LOW) & (time < TO_LOW + 300e-9), 2.0, 1.0)
    v_if = if_tone(time, envelope)
    i_m1 = np.full_like(time, 3e-3)
    assert settling_time(time, v_if, i_m1, TO_LOW, TO_HIGH) == pytest.approx(350e-9, abs=1e-12)


def test_settling_waits_for_the_slower_quantity(time):
    slow, fast = 50e-9, 15e-9
    v_if = if_tone(time, decay(time, TO_LOW, fast, 1.0))
    i_m1 = 3e-3 / decay(time, TO_LOW, slow, 3.0)
    expected = crossing(slow, 3.0)
    settled = settling_time(time, v_if, i_m1, TO_LOW, TO_HIGH)
    assert expected <= settled <= expected + WINDOW + STRIDE


def test_settling_through_a_dead_current(time):
    # m1 off, with a small reverse current, for 200 ns after the edge
    v_if = if_tone(time, np.ones_like(time))
    dead = (time >= TO_LOW) & (time < TO_LOW + 200e-9)
    i_m1 = np.where(dead, -1e-6, 3e-3)
    assert settling_time(time, v_if, i_m1, TO_LOW, TO_HIGH) == pytest.approx(250e-9, abs=1e-12)


def test_settling_needs_steps_for_the_rf(time):
    # 7 ps is short enough for the 2.14 GHz lo, not for the 2.44 GHz rf
    coarse = np.arange(round(END / 7e-12) + 1) * 7e-12
    v_if = if_tone(coarse, np.ones_like(coarse))
    i_m1 = np.full_like(coarse, 3e-3)
    with pytest.raises(MeasurementError, match=r"too few points for a 2\.44e\+09 Hz tone"):
        settling_time(coarse, v_if, i_m1, TO_LOW, TO_HIGH)


def test_settling_rejects_dead_final_current(time):
    v_if = if_tone(time, np.ones_like(time))
    with pytest.raises(MeasurementError, match="m1 current is not positive in the last window"):
        settling_time(time, v_if, np.zeros_like(time), TO_LOW, TO_HIGH)


def test_settling_needs_a_whole_window(time):
    v_if = if_tone(time, np.ones_like(time))
    i_m1 = np.full_like(time, 3e-3)
    with pytest.raises(MeasurementError, match="window is needed"):
        settling_time(time, v_if, i_m1, TO_LOW, TO_LOW + 40e-9)


SMALL_RUN = Path(__file__).parent / "cases" / "small_run"
# the degeneration coil of the small run, 1.2 nH at q 20 stated at 2.44 GHz
R_SOURCE_COIL = 2 * math.pi * 2.44e9 * 1.2e-9 / 20
SMALL_NETS = ("v(in)", "v(out)", "v(bias)", "v(vdd)", "v(xcore.tail)", "v(load)")


def quiet_nets(t, supply=1.8):
    data = {"time": t}
    for vector in SMALL_NETS:
        data[vector] = np.zeros_like(t)
    data["v(vdd)"] = np.full_like(t, supply)
    return data


def test_peak_above_supply(time):
    data = quiet_nets(time)
    data["v(load)"][400] = 1.97
    volts, device, pair = peak_device_voltage(data, SMALL_RUN, ("xcore", "xra", "xrb"))
    assert volts == pytest.approx(1.97)
    # the two bodies in series through the unsaved net_1 count as one device
    assert device == "xra+xrb"
    assert pair == ("0", "v(load)")


def test_peak_below_ground(time):
    data = quiet_nets(time)
    data["v(out)"][1234] = -0.21
    volts, device, pair = peak_device_voltage(data, SMALL_RUN, ("xcore",))
    assert volts == pytest.approx(2.01)
    assert device == "xcore.xr1"
    assert pair == ("v(out)", "v(vdd)")


def test_peak_reads_inner_nets(time):
    data = quiet_nets(time)
    data["v(bias)"] = np.full_like(time, 0.4)
    data["v(xcore.tail)"][99] = -1.6
    volts, device, pair = peak_device_voltage(data, SMALL_RUN, ("xcore",))
    assert volts == pytest.approx(2.0)
    assert device == "xcore.xmt"
    assert pair == ("v(bias)", "v(xcore.tail)")


def test_peak_of_quiet_circuit_is_the_supply(time):
    volts, _, _ = peak_device_voltage(quiet_nets(time, supply=1.7), SMALL_RUN, ("xcore",))
    assert volts == pytest.approx(1.7)


def test_peak_needs_every_net(time):
    data = quiet_nets(time)
    del data["v(xcore.tail)"]
    with pytest.raises(MeasurementError, match=r"xcore\.tail was not saved"):
        peak_device_voltage(data, SMALL_RUN, ("xcore",))


def test_peak_needs_the_scope_in_the_netlist(time):
    with pytest.raises(MeasurementError, match="no kit device under xmixer"):
        peak_device_voltage(quiet_nets(time), SMALL_RUN, ("xcore", "xmixer"))


def test_peak_needs_the_netlist(tmp_path, time):
    with pytest.raises(MeasurementError, match="run.sp: netlist not found"):
        peak_device_voltage(quiet_nets(time), tmp_path, ("xcore",))


def test_logic_edges_count_from_power_up():
    t = np.linspace(0, 10e-6, 1001)
    supply = np.clip(t / 5e-6, 0, 1) * 1.8
    clean = np.where(t > 4e-6, supply, 0.0)
    assert logic_edges(t, clean, supply) == 1
    chatter = np.where((t > 4e-6) & ~((t > 6e-6) & (t < 6.5e-6)), supply, 0.0)
    assert logic_edges(t, chatter, supply) == 3
    assert logic_edges(t, np.zeros_like(t), supply) == 0
    # a net high as soon as the supply is up rose once
    assert logic_edges(t, supply, supply) == 1
    # a glitch that stays between the thresholds is no edge
    assert logic_edges(t, np.where(t > 6e-6, 0.5 * supply, 0.0), supply) == 0
    # read from its starting level, a net high from the start has no edge
    assert logic_edges(t, supply, supply, start_low=False) == 0
    assert logic_edges(t, np.where(t > 6e-6, 0.0, supply), supply, start_low=False) == 1


def pin_source(t, supply=1.8):
    rise = np.clip((t - TO_LOW) / 1e-9, 0.0, 1.0)
    fall = np.clip((t - TO_HIGH) / 1e-9, 0.0, 1.0)
    return supply * (rise - fall)


def test_edges_are_found_at_their_start(time):
    edges = edge_starts(time, pin_source(time))
    assert [rising for _, rising in edges] == [True, False]
    # the last sample within 1 % of the swing lies up to 10 ps into the 1 ns ramp
    assert edges[0][0] == pytest.approx(TO_LOW, abs=11e-12)
    assert edges[1][0] == pytest.approx(TO_HIGH, abs=11e-12)


def test_droop_of_known_dip(time):
    level = 1.38
    v = np.full_like(time, level)
    v -= 0.015 * np.exp(-(((time - TO_LOW - 60e-9) / 20e-9) ** 2))
    v -= 0.040 * np.exp(-(((time - TO_HIGH - 100e-9) / 30e-9) ** 2))
    edges = [(TO_LOW, True), (TO_HIGH, False)]
    assert droop(time, v, edges, END) == pytest.approx(0.040, abs=1e-6)


def test_least_current_of_known_dip(time):
    # 3 mA before the edge, 40 % of it for 30 ns after the second edge
    current = np.full_like(time, 3e-3)
    current[(time > TO_HIGH + 100e-9) & (time < TO_HIGH + 130e-9)] = 1.2e-3
    current[(time > TO_LOW) & (time < TO_HIGH)] = 4.5e-3
    edges = [(TO_LOW, True), (TO_HIGH, False)]
    assert least_current_ratio(time, current, edges, END) == pytest.approx(0.4, abs=0.01)


def test_least_current_needs_current_before_the_edge(time):
    current = np.where(time < TO_LOW + 1e-9, 0.0, 3e-3)
    with pytest.raises(MeasurementError, match="no current before"):
        least_current_ratio(time, current, [(TO_LOW, True), (TO_HIGH, False)], END)


def transient(t):
    data = quiet_nets(t)
    data["v(low_gain_src)"] = pin_source(t)
    data["v(in)"] = pin_source(t)
    data["v(bias_cascode)"] = 1.38 - 0.030 * np.where(
        t >= TO_HIGH, np.exp(-np.clip(t - TO_HIGH, 0, None) / 40e-9), 0.0
    )
    data["v(out)"] = np.where(t > TO_LOW + 1e-9, 1.8, 0.0)
    data["v(out)"][round((TO_HIGH + 0.5e-9) / STEP)] = 1.93

    low_gain = (t >= TO_LOW) & (t < TO_HIGH)
    envelope = np.where(low_gain, 0.1, 1.0)
    envelope *= np.where(low_gain, decay(t, TO_LOW, 40e-9, 1.0), decay(t, TO_HIGH, 60e-9, -0.9))
    data["v(if_p)"] = 1.7 + if_tone(t, envelope) / 2
    data["v(if_n)"] = 1.7 - if_tone(t, envelope) / 2
    current = np.where(low_gain, 5.3e-3, 2.9e-3)
    data["v(xls.mid)"] = current * R_SOURCE_COIL

    # node b: 0.8 V in low gain, back to 0.5 V with a 60 mV dip 80 ns after the return
    node_b = np.where(low_gain, 0.8, 0.5)
    node_b -= np.where(t > TO_HIGH, 0.06 * np.exp(-(((t - TO_HIGH - 80e-9) / 20e-9) ** 2)), 0.0)
    data["v(cascode)"] = node_b
    return data


def sweep():
    pin = np.linspace(0.0, 1.8, 37)
    current = 2.9e-3 + 2.4e-3 / (1 + np.exp(-(pin - 0.9) / 0.02))
    current -= 1.6e-3 * np.exp(-(((pin - 0.85) / 0.03) ** 2))
    return {
        "v-sweep": pin,
        "v(low_gain)": pin,
        "v(xls.mid)": current * R_SOURCE_COIL,
    }, current


def small_run(folder):
    for name in ("run.sp", "cells.spice"):
        (folder / name).write_text((SMALL_RUN / name).read_text())


def test_figures_of_synthetic_run(tmp_path, time, capsys):
    small_run(tmp_path)
    write_raw(tmp_path / "mode_switch.raw", transient(time))
    columns, current = sweep()
    write_wrdata(tmp_path / "mode_switch_dc.txt", columns)
    mode_switch(tmp_path, scope=("xcore",))
    values = figures(capsys.readouterr().out.split("\n", 1)[1])

    assert list(values) == [
        "settle_to_low_ns",
        "settle_to_high_ns",
        "peak_device_v",
        "bias_cascode_droop_mv",
        "m1_current_min_ma",
        "m1_current_max_ma",
        "m1_current_ratio_min",
        "m1_current_dip_ratio",
        "m1_current_ratio_lg_hg",
        "node_b_undershoot_v",
    ]
    to_low = crossing(40e-9, 1.0) * 1e9
    to_high = crossing(60e-9, -0.9) * 1e9
    assert to_low <= values["settle_to_low_ns"] <= to_low + 60
    assert to_high <= values["settle_to_high_ns"] <= to_high + 60
    assert values["peak_device_v"] == pytest.approx(1.93)
    assert values["bias_cascode_droop_mv"] == pytest.approx(30.0, abs=0.01)
    assert values["m1_current_min_ma"] == pytest.approx(current.min() * 1e3, abs=1e-4)
    assert values["m1_current_max_ma"] == pytest.approx(current.max() * 1e3, abs=1e-4)
    assert values["m1_current_ratio_min"] == pytest.approx(current.min() / current[0], abs=1e-4)
    assert values["m1_current_ratio_lg_hg"] == pytest.approx(current[-1] / current[0], abs=1e-4)
    assert values["node_b_undershoot_v"] == pytest.approx(0.06, abs=1e-3)


def test_missing_files(tmp_path, time):
    with pytest.raises(MeasurementError, match=r"mode_switch\.raw: file not found"):
        mode_switch(tmp_path, scope=("xcore",))
    small_run(tmp_path)
    write_raw(tmp_path / "mode_switch.raw", transient(time))
    with pytest.raises(MeasurementError, match=r"mode_switch_dc\.txt: file not found"):
        mode_switch(tmp_path, scope=("xcore",))


def test_garbled_transient(tmp_path, time):
    write_raw(tmp_path / "mode_switch.raw", transient(time))
    path = tmp_path / "mode_switch.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasurementError, match="cut short"):
        mode_switch(tmp_path)


def test_missing_vector(tmp_path, time):
    small_run(tmp_path)
    data = transient(time)
    del data["v(xcore.tail)"]
    write_raw(tmp_path / "mode_switch.raw", data)
    write_wrdata(tmp_path / "mode_switch_dc.txt", sweep()[0])
    with pytest.raises(MeasurementError, match=r"xcore\.tail was not saved as v\(xcore\.tail\)"):
        mode_switch(tmp_path, scope=("xcore",))


def test_single_edge_is_refused(tmp_path, time):
    small_run(tmp_path)
    data = transient(time)
    data["v(low_gain_src)"] = np.where(time > TO_LOW, 1.8, 0.0)
    write_raw(tmp_path / "mode_switch.raw", data)
    with pytest.raises(MeasurementError, match="one rising and one falling"):
        mode_switch(tmp_path)


def test_coil_resistance_from_the_netlist():
    from rfmeas.netlist import coil_series_resistance
    assert coil_series_resistance(SMALL_RUN / "run.sp", "xls") == pytest.approx(R_SOURCE_COIL)
    with pytest.raises(MeasurementError, match="no coil xls915"):
        coil_series_resistance(SMALL_RUN / "run.sp", "xls915")
    with pytest.raises(MeasurementError, match="not a coil"):
        coil_series_resistance(SMALL_RUN / "run.sp", "xra")


def power_up_run(t, ramp, ready_at, chatter=False, spike=None):
    supply = np.clip(t / ramp, 0, 1) * 1.8
    ready = np.where(t > ready_at, supply, 0.0)
    if chatter:
        ready = np.where((t > ready_at + 0.1e-6) & (t < ready_at + 0.2e-6), 0.0, ready)
    data = {"time": t, "v(vdd)": supply, "v(xcore.xmode.ready)": ready}
    for vector in SMALL_NETS:
        data.setdefault(vector, np.zeros_like(t))
    data["v(vdd)"] = supply
    if spike is not None:
        data["v(out)"][spike] = -0.2
    return data


def test_power_up_counts_edges_and_reads_the_peak(tmp_path, capsys):
    small_run(tmp_path)
    t = np.linspace(0, 13e-6, 2601)
    write_wrdata(tmp_path / "power_up_10us_hg.txt", power_up_run(t, 10e-6, 7e-6, chatter=True))
    write_wrdata(tmp_path / "power_up_1us_hg.txt", power_up_run(t, 1e-6, 2e-6, spike=1500))
    write_wrdata(tmp_path / "power_up_10us_lg.txt", power_up_run(t, 10e-6, 20e-6))
    write_wrdata(tmp_path / "power_up_1us_lg.txt", power_up_run(t, 1e-6, 20e-6))
    power_up(tmp_path, scope=("xcore",))
    values = figures(capsys.readouterr().out.split("\n", 1)[1])
    # one clean rise, and one rise with a dip: three edges
    assert values["ready_edges_hg_min"] == 1
    assert values["ready_edges_max"] == 3
    # out at -0.2 V against the 1.8 V supply across the load resistor
    assert values["peak_device_v"] == pytest.approx(2.0)


def test_power_up_needs_every_run(tmp_path):
    small_run(tmp_path)
    t = np.linspace(0, 13e-6, 101)
    write_wrdata(tmp_path / "power_up_10us_hg.txt", power_up_run(t, 10e-6, 7e-6))
    with pytest.raises(MeasurementError, match=r"power_up_1us_hg\.txt: file not found"):
        power_up(tmp_path, scope=("xcore",))
