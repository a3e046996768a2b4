import itertools
import math
import re
from pathlib import Path

import numpy as np

from rfmeas.errors import MeasurementError
from rfmeas.report import emit
from rfmeas.tone import tone_amplitude
from rfmeas.wrdata import need, read_wrdata

F_IF = 0.30e9
# 50 ns holds whole periods of the 300 MHz if, the 2.44 GHz rf and the 2.14 GHz lo
WINDOW = 50e-9
STRIDE = 10e-9
TOLERANCE_DB = 0.5
BASELINE = 5e-9

# m1's current is read across the series resistance of the degeneration bond
# wire, 1.2 nH at q = 20
SOURCE_COIL_MID = "v(xls.mid)"
R_SOURCE_COIL = 2 * math.pi * 2.44e9 * 1.2e-9 / 20
PIN = "v(low_gain_src)"
BIAS_CASCODE = "v(xcore.bias_cascode)"

NETS = {
    "vdd": "v(vdd)",
    "low_gain": "v(low_gain)",
    "gate": "v(gate)",
    "g1": "v(xcore.xlna.g1)",
    "source": "v(source)",
    "cascode": "v(cascode)",
    "notch": "v(notch)",
    "lna_out": "v(lna_out)",
    "mixer_gate": "v(xmixer.gate)",
    "cascode_gate": "v(xcore.cascode_gate)",
    "m2_gate": "v(xcore.xlna.m2_gate)",
    "bias_gate": "v(xcore.bias_gate)",
    "bias_cascode": BIAS_CASCODE,
    "release_ref": "v(xcore.release_ref)",
    "pref": "v(xcore.pref)",
    "iref": "v(iref)",
    "high_gain": "v(xcore.xmode.high_gain)",
    "m3_gate": "v(xcore.xmode.m3_gate)",
    "switch_drive": "v(xcore.xmode.switch_drive)",
    "nand_out": "v(xcore.xmode.nand_out)",
    "nand_mid": "v(xcore.xmode.nand_mid)",
    "m3_drive": "v(xcore.xmode.m3_drive)",
    "nor_mid": "v(xcore.xmode.nor_mid)",
    "switch_drive_b": "v(xcore.xmode.switch_drive_b)",
    "switch_feed": "v(xcore.xmode.switch_feed)",
    "compare": "v(xcore.xmode.compare)",
    "compare_tail": "v(xcore.xmode.compare_tail)",
    "ready": "v(xcore.xmode.ready)",
    "m3_drain": "v(xcore.xmode.m3_drain)",
    "park": "v(xcore.xmode.park)",
    "replica_b": "v(xcore.xbias.replica_b)",
    "cascode_diode": "v(xcore.xbias.cascode_diode)",
}

# every pair of terminals is checked, bulk included. the reference mirror, the
# mixer, lo and buffer legs of the bias cell, the mixer behind its input
# capacitor and the if buffer are left out, because their nets hold still when
# the mode changes. coils, wire resistors and wire and pad capacitors are ideal
# elements, not kit devices
DEVICES = {
    "lna.xm1": ("cascode", "g1", "source", "vss"),
    "lna.xrstop1": ("cascode_gate", "m2_gate", "vss"),
    "lna.xrstop2": ("cascode_gate", "m2_gate", "vss"),
    "lna.xrstop3": ("cascode_gate", "m2_gate", "vss"),
    "lna.xrstop4": ("cascode_gate", "m2_gate", "vss"),
    "lna.xrstop5": ("cascode_gate", "m2_gate", "vss"),
    "lna.xrstop6": ("cascode_gate", "m2_gate", "vss"),
    "lna.xm2": ("lna_out", "m2_gate", "cascode", "vss"),
    "lna.xcdc1": ("gate", "g1"),
    "lna.xcdc2": ("gate", "g1"),
    "lna.xrb": ("bias_gate", "g1", "vss"),
    "lna.xcgs": ("g1", "source"),
    "lna.xcb1": ("cascode", "vss"),
    "lna.xcb2": ("cascode", "vss"),
    "lna.xc3a": ("notch", "vss"),
    "lna.xc3b": ("notch", "vss"),
    "lna.xcl1": ("lna_out", "vdd"),
    "lna.xcl2": ("lna_out", "vdd"),
    "lna.xclg": ("cascode", "lna_out"),
    "mode.xmpd": ("low_gain", "vdd", "vss", "vss"),
    "mode.xmi1p": ("high_gain", "low_gain", "vdd", "vdd"),
    "mode.xmi1n": ("high_gain", "low_gain", "vss", "vss"),
    "mode.xchg": ("high_gain", "vss"),
    "mode.xmct": ("compare_tail", "iref", "vss", "vss"),
    "mode.xmca": ("compare", "cascode_gate", "compare_tail", "vss"),
    "mode.xmcb": ("vdd", "release_ref", "compare_tail", "vss"),
    "mode.xmcl": ("compare", "pref", "vdd", "vdd"),
    "mode.xmrp": ("ready", "compare", "vdd", "vdd"),
    "mode.xmrn": ("ready", "compare", "vss", "vss"),
    "mode.xmcrd": ("vss", "ready", "vss", "vss"),
    "mode.xmnap": ("nand_out", "high_gain", "vdd", "vdd"),
    "mode.xmnbp": ("nand_out", "ready", "vdd", "vdd"),
    "mode.xmnbn": ("nand_out", "ready", "nand_mid", "vss"),
    "mode.xmnan": ("nand_mid", "high_gain", "vss", "vss"),
    "mode.xmdp": ("m3_drive", "nand_out", "vdd", "vdd"),
    "mode.xmdn": ("m3_drive", "nand_out", "vss", "vss"),
    "mode.xrg": ("m3_drive", "m3_gate", "vss"),
    "mode.xcg": ("m3_gate", "vss"),
    "mode.xm3": ("m3_drain", "m3_gate", "vdd", "vdd"),
    "mode.xrdrop1": ("m3_drain", "notch", "vss"),
    "mode.xrdrop2": ("m3_drain", "notch", "vss"),
    "mode.xrdrop3": ("m3_drain", "notch", "vss"),
    "mode.xrdrop4": ("m3_drain", "notch", "vss"),
    "mode.xmo1p": ("nor_mid", "high_gain", "vdd", "vdd"),
    "mode.xmo2p": ("switch_drive", "m3_gate", "nor_mid", "vdd"),
    "mode.xmo1n": ("switch_drive", "high_gain", "vss", "vss"),
    "mode.xmo2n": ("switch_drive", "m3_gate", "vss", "vss"),
    "mode.xcsd": ("switch_drive", "vss"),
    "mode.xrsw": ("bias_cascode", "switch_feed", "vss"),
    "mode.xmsip": ("switch_drive_b", "switch_drive", "vdd", "vdd"),
    "mode.xmsin": ("switch_drive_b", "switch_drive", "vss", "vss"),
    "mode.xmswp": ("cascode_gate", "switch_drive", "switch_feed", "switch_feed"),
    "mode.xmswt": ("switch_feed", "switch_drive_b", "cascode_gate", "vss"),
    "mode.xmswn": ("cascode_gate", "switch_drive", "park", "vss"),
    "mode.xmpk": ("park", "pref", "vdd", "vdd"),
    "mode.xmpkd": ("park", "park", "vss", "vss"),
    "mode.xmsh": ("lna_out", "m3_gate", "vdd", "vdd"),
    "mode.xcbyp": ("cascode_gate", "vss"),
    "bias.xmpr": ("bias_gate", "pref", "vdd", "vdd"),
    "bias.xm2r": ("bias_gate", "bias_cascode", "replica_b", "vss"),
    "bias.xm1r": ("replica_b", "bias_gate", "vss", "vss"),
    "bias.xcbg": ("bias_gate", "vss"),
    "bias.xmpc": ("bias_cascode", "pref", "vdd", "vdd"),
    "bias.xrtap": ("bias_cascode", "release_ref", "vss"),
    "bias.xrc": ("release_ref", "cascode_diode", "vss"),
    "bias.xcbc1": ("bias_cascode", "vss"),
    "bias.xcbc2": ("bias_cascode", "vss"),
    "bias.xcbc3": ("bias_cascode", "vss"),
    "bias.xm5": ("cascode_diode", "cascode_diode", "vss", "vss"),
    "mixer.xcin": ("lna_out", "mixer_gate"),
}


def edge_starts(t, pin):
    """Start times of the pin source's edges, as (time, rising) pairs."""
    low, high = float(np.min(pin)), float(np.max(pin))
    swing = high - low
    if swing <= 0:
        raise MeasurementError("the low_gain pin source never moves")
    above = pin > low + swing / 2
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        rising = bool(above[index])
        old = low if rising else high
        still = np.flatnonzero(np.abs(pin[:index] - old) <= 0.01 * swing)
        start = t[still[-1]] if still.size else t[index - 1]
        edges.append((float(start), rising))
    return edges


def window_mean(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times) / (stop - start))


def window_starts(edge, stop):
    count = int(math.floor((stop - edge - WINDOW) / STRIDE + 1e-6)) + 1
    if count < 1:
        raise MeasurementError(
            f"only {(stop - edge) * 1e9:.1f} ns after the edge at {edge * 1e9:.1f} ns, "
            f"at least one {WINDOW * 1e9:.0f} ns window is needed"
        )
    return edge + STRIDE * np.arange(count)


def settling_time(t, v_if, i_m1, edge, stop):
    """Time from edge until the if tone and m1's mean current stay within
    TOLERANCE_DB of their values in the last window before stop."""
    starts = window_starts(edge, stop)
    ends = np.minimum(starts + WINDOW, stop)
    tone = np.array(
        [tone_amplitude(t, v_if, F_IF, a, b, tones=(2.44e9, 2.14e9)) for a, b in zip(starts, ends)]
    )
    current = np.array([window_mean(t, i_m1, a, b) for a, b in zip(starts, ends)])

    band = 10 ** (TOLERANCE_DB / 20)
    inside = np.ones(starts.size, dtype=bool)
    for name, values in (("if amplitude", tone), ("m1 current", current)):
        if values[-1] <= 0:
            raise MeasurementError(
                f"{name} is not positive in the last window after the edge at {edge * 1e9:.1f} ns"
            )
        ratio = values / values[-1]
        inside &= (ratio >= 1 / band) & (ratio <= band)

    # the last window is the reference, so it is always inside
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if outside.size else 0
    return float(ends[first] - edge)


def probe(data, vector):
    """A probed vector under its schematic name, or under the name it has when
    the core is extracted: Magic's netlist is flat, so v(xcore.xmode.ready)
    becomes v(xcore.xmode_ready)."""
    inner = re.fullmatch(r"v\(xcore\.(\w+)\.(\w+)\)", vector)
    if inner and vector not in data:
        flat = f"v(xcore.{inner.group(1)}_{inner.group(2)})"
        if flat in data:
            return data[flat]
    return need(data, vector)


def peak_device_voltage(data):
    """Largest voltage across any terminal pair of DEVICES, as (volts, device, pair)."""
    t = need(data, "time")
    waves = {"vss": np.zeros_like(t)}
    for net, vector in NETS.items():
        waves[net] = probe(data, vector)
    peak = (-1.0, "", ("", ""))
    for device, terminals in DEVICES.items():
        for first, second in itertools.combinations(sorted(set(terminals)), 2):
            value = float(np.max(np.abs(waves[first] - waves[second])))
            if value > peak[0]:
                peak = (value, device, (first, second))
    return peak


def droop(t, v, edges, stop):
    """Largest drop of v below its mean over BASELINE before each edge."""
    bounds = [edge for edge, _ in edges] + [stop]
    worst = -math.inf
    for edge, after in zip(bounds[:-1], bounds[1:]):
        if edge - BASELINE < t[0]:
            raise MeasurementError(f"no baseline before the edge at {edge * 1e9:.1f} ns")
        level = window_mean(t, v, edge - BASELINE, edge)
        span = (t >= edge) & (t <= after)
        worst = max(worst, level - float(np.min(v[span])))
    return worst


def running_mean(t, v, span, starts):
    """Means of v over [start, start + span], from the integral of the
    piecewise-linear waveform."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    return (np.interp(starts + span, t, integral) - np.interp(starts, t, integral)) / span


def undershoot(t, v, edge, stop, span=5 / 2.44e9):
    """Largest fall of v below its settled level after edge. v is averaged over
    span, five periods of the rf, and the settled level is its mean over the
    last WINDOW before stop."""
    if stop - edge < WINDOW + span:
        raise MeasurementError(
            f"only {(stop - edge) * 1e9:.1f} ns after the edge at {edge * 1e9:.1f} ns"
        )
    settled = window_mean(t, v, stop - WINDOW, stop)
    starts = np.arange(edge, stop - span, span / 4)
    return settled - float(np.min(running_mean(t, v, span, starts)))


def least_current_ratio(t, i_m1, edges, stop, span=10e-9):
    """Least mean of m1's current over any span after the first edge, as a
    share of its mean over the span before that edge."""
    first = edges[0][0]
    if first - span < t[0]:
        raise MeasurementError(f"no high-gain span before the edge at {first * 1e9:.1f} ns")
    before = window_mean(t, i_m1, first - span, first)
    if before <= 0:
        raise MeasurementError("m1 carries no current before the first edge")
    starts = np.arange(first, stop - span, span / 2)
    least = min(window_mean(t, i_m1, start, start + span) for start in starts)
    return least / before


def mode_switch(folder: Path) -> None:
    folder = Path(folder)
    data = read_wrdata(folder / "mode_switch.txt")
    t = need(data, "time")
    v_if = need(data, "v(if_p)") - need(data, "v(if_n)")
    i_m1 = need(data, SOURCE_COIL_MID) / R_SOURCE_COIL
    edges = edge_starts(t, need(data, PIN))
    if [rising for _, rising in edges] != [True, False]:
        raise MeasurementError(
            f"expected one rising and one falling pin edge, found {len(edges)} edges"
        )
    (to_low, _), (to_high, _) = edges
    settle_low = settling_time(t, v_if, i_m1, to_low, to_high)
    settle_high = settling_time(t, v_if, i_m1, to_high, float(t[-1]))
    peak, _, _ = peak_device_voltage(data)
    sag = droop(t, need(data, BIAS_CASCODE), edges, float(t[-1]))
    dip = least_current_ratio(t, i_m1, edges, float(t[-1]))
    node_b_undershoot = undershoot(t, need(data, NETS["cascode"]), to_high, float(t[-1]))

    sweep = read_wrdata(folder / "mode_switch_dc.txt")
    pin = need(sweep, "v(low_gain)")
    current = need(sweep, SOURCE_COIL_MID) / R_SOURCE_COIL
    if current.size < 2:
        raise MeasurementError(f"{sweep.path}: the pin sweep has {current.size} points")
    high_gain = current[np.argmin(pin)]
    low_gain = current[np.argmax(pin)]
    if high_gain <= 0:
        raise MeasurementError(f"{sweep.path}: m1 carries no current in high gain")

    emit("settle_to_low_ns", settle_low * 1e9)
    emit("settle_to_high_ns", settle_high * 1e9)
    emit("peak_device_v", peak)
    emit("bias_cascode_droop_mv", sag * 1e3)
    emit("m1_current_min_ma", float(np.min(current)) * 1e3)
    emit("m1_current_max_ma", float(np.max(current)) * 1e3)
    emit("m1_current_ratio_min", float(np.min(current)) / high_gain)
    emit("m1_current_dip_ratio", dip)
    emit("m1_current_ratio_lg_hg", low_gain / high_gain)
    emit("node_b_undershoot_v", node_b_undershoot)


def strong_input(folder: Path) -> None:
    data = read_wrdata(Path(folder) / "strong_input.txt")
    peak, device, pair = peak_device_voltage(data)
    print(f"worst device: {device}, between {pair[0]} and {pair[1]}")
    emit("peak_device_v", peak)
