import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rfmeas import netlist
from rfmeas.errors import MeasurementError
from rfmeas.rawfile import read_raw
from rfmeas.report import emit
from rfmeas.tone import tone_amplitude
from rfmeas.wrdata import need, read_wrdata

F_IF = 0.30e9
# 50 ns holds whole periods of the 300 MHz if, the 2.44 GHz rf and the 2.14 GHz lo
WINDOW = 50e-9
STRIDE = 10e-9
TOLERANCE_DB = 0.5
BASELINE = 5e-9

PIN = "v(low_gain_src)"
BIAS_CASCODE = "v(bias_cascode)"


# every kit device under these instances is checked, each pair of its
# terminals, bulk included. the mixer behind its input capacitor and the if
# buffer are left out, because their nets hold still when the mode changes.
# coils, wire resistors and wire and pad capacitors are ideal elements, not
# kit devices
SCOPE = ("xcore", "xmixer.xcin")


@dataclass(frozen=True)
class ModeChannel:
    file: str
    source_coil: str
    node_b: str
    rf: float
    tones: tuple
    window: float
    scope: tuple


# m1's current is read across the series resistance of each channel's
# degeneration bond wire. 66.7 ns holds whole periods of 915, 615 and 300 MHz
CHANNELS = {
    "2g44": ModeChannel(
        "mode_switch", "xls", "v(cascode)", 2.44e9, (2.44e9, 2.14e9), WINDOW, SCOPE
    ),
    "915": ModeChannel(
        "mode_switch_915", "xls915", "v(cascode_915)",
        915e6, (915e6, 615e6), 1 / 15e6, ("xcore", "xcore_915", "xmixer_915"),
    ),
}


def coil_current(data, folder, name):
    """Current through a top-level coil from its first node to its second,
    read across its series resistance in the run's netlist. Through a
    degeneration coil, it is M1's current."""
    _, far, resistance = netlist.coil(Path(folder) / "run.sp", name)
    mid = need(data, f"v({name}.mid)")
    if far in netlist.GROUND:
        return mid / resistance
    return (mid - need(data, netlist.vector(far))) / resistance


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


def window_starts(edge, stop, window=WINDOW, stride=STRIDE):
    count = int(math.floor((stop - edge - window) / stride + 1e-6)) + 1
    if count < 1:
        raise MeasurementError(
            f"only {(stop - edge) * 1e9:.1f} ns after the edge at {edge * 1e9:.1f} ns, "
            f"at least one {window * 1e9:.0f} ns window is needed"
        )
    return edge + stride * np.arange(count)


def settling_time(t, v_if, i_m1, edge, stop, window=WINDOW, stride=STRIDE, tones=(2.44e9, 2.14e9)):
    """Time from edge until the if tone and m1's mean current stay within
    TOLERANCE_DB of their values in the last window before stop."""
    starts = window_starts(edge, stop, window, stride)
    ends = np.minimum(starts + window, stop)
    tone = np.array(
        [tone_amplitude(t, v_if, F_IF, a, b, tones=tones) for a, b in zip(starts, ends)]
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


def peak_device_voltage(data, folder, scope=SCOPE):
    """Largest voltage across any terminal pair of the kit devices under scope
    in the netlist the run simulated, as (volts, device, pair)."""
    folder = Path(folder)
    chosen = netlist.devices([folder / "run.sp", folder / "cells.spice"], scope)
    chosen = netlist.merge_resistor_chains(chosen, data)
    t = need(data, "time")
    waves = {"0": np.zeros_like(t)}
    for device in chosen:
        for net in device.terminals:
            name = netlist.vector(net)
            if name not in waves:
                if name not in data:
                    raise MeasurementError(
                        f"{device.name} ({device.model}): its net {net} was not saved as {name}"
                    )
                waves[name] = data[name]
    peak = (-1.0, "", ("", ""))
    for device in chosen:
        names = sorted({netlist.vector(net) for net in device.terminals})
        for first, second in itertools.combinations(names, 2):
            value = float(np.max(np.abs(waves[first] - waves[second])))
            if value > peak[0]:
                peak = (value, device.name, (first, second))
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


def undershoot(t, v, edge, stop, span=5 / 2.44e9, window=WINDOW):
    """Largest fall of v below its settled level after edge. v is averaged over
    span, five periods of the rf, and the settled level is its mean over the
    last window before stop."""
    if stop - edge < window + span:
        raise MeasurementError(
            f"only {(stop - edge) * 1e9:.1f} ns after the edge at {edge * 1e9:.1f} ns"
        )
    settled = window_mean(t, v, stop - window, stop)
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


def mode_switch(folder: Path, scope=None, channel=CHANNELS["2g44"]) -> None:
    folder = Path(folder)
    scope = channel.scope if scope is None else scope
    data = read_raw(folder / f"{channel.file}.raw")
    t = need(data, "time")
    v_if = need(data, "v(if_p)") - need(data, "v(if_n)")
    i_m1 = coil_current(data, folder, channel.source_coil)
    edges = edge_starts(t, need(data, PIN))
    if [rising for _, rising in edges] != [True, False]:
        raise MeasurementError(
            f"expected one rising and one falling pin edge, found {len(edges)} edges"
        )
    (to_low, _), (to_high, _) = edges
    stop = float(t[-1])
    settle_low = settling_time(t, v_if, i_m1, to_low, to_high, channel.window, STRIDE, channel.tones)
    settle_high = settling_time(t, v_if, i_m1, to_high, stop, channel.window, STRIDE, channel.tones)
    peak, device, pair = peak_device_voltage(data, folder, scope)
    print(f"worst device: {device}, between {pair[0]} and {pair[1]}")
    sag = droop(t, need(data, BIAS_CASCODE), edges, stop)
    dip = least_current_ratio(t, i_m1, edges, stop)
    node_b_undershoot = undershoot(t, need(data, channel.node_b), to_high, stop, 5 / channel.rf, channel.window)

    sweep = read_wrdata(folder / f"{channel.file}_dc.txt")
    pin = need(sweep, "v(low_gain)")
    current = coil_current(sweep, folder, channel.source_coil)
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


def strong_input(folder: Path, channel=CHANNELS["2g44"]) -> None:
    name = "strong_input" if channel is CHANNELS["2g44"] else "strong_input_915"
    data = read_wrdata(Path(folder) / f"{name}.txt")
    peak, device, pair = peak_device_voltage(data, folder, channel.scope)
    print(f"worst device: {device}, between {pair[0]} and {pair[1]}")
    emit("peak_device_v", peak)


def logic_edges(t, v, supply, floor=0.6, start_low=True):
    """Edges of a logic net, read against the supply once it exceeds floor.
    Low and high are under 30 % and over 70 % of the supply. With start_low
    the net is taken as low before the supply comes up, so a net that starts
    high has one edge; otherwise its first state is its starting level."""
    t = np.asarray(t)
    if t.size < 2:
        raise MeasurementError(f"only {t.size} time points")
    if float(np.max(supply)) < floor:
        raise MeasurementError(f"the supply never exceeds {floor} V")
    state = 0 if start_low else None
    edges = 0
    for value, rail in zip(v, supply):
        if rail < floor:
            continue
        if value > 0.7 * rail:
            new = 1
        elif value < 0.3 * rail:
            new = 0
        else:
            continue
        if state is not None and new != state:
            edges += 1
        state = new
    return edges


POWER_UP_RUNS = ("power_up_10us_hg", "power_up_1us_hg", "power_up_10us_lg", "power_up_1us_lg")
READY = "v(xcore.xmode.ready)"


def ready_wave(data):
    """ready under its schematic name, or its name in the flat extraction."""
    return data[READY] if READY in data else need(data, "v(xcore.xmode_ready)")


def power_up(folder: Path, scope=SCOPE) -> None:
    folder = Path(folder)
    counts = {}
    worst = (-1.0, "", ("", ""), "")
    for run in POWER_UP_RUNS:
        data = read_wrdata(folder / f"{run}.txt")
        ready = ready_wave(data)
        counts[run] = logic_edges(need(data, "time"), ready, need(data, "v(vdd)"))
        peak, device, pair = peak_device_voltage(data, folder, scope)
        if peak > worst[0]:
            worst = (peak, device, pair, run)
    print(f"worst device: {worst[1]}, between {worst[2][0]} and {worst[2][1]}, in {worst[3]}")
    hg = [counts[run] for run in POWER_UP_RUNS if run.endswith("_hg")]
    emit("ready_edges_hg_min", min(hg), digits=0)
    emit("ready_edges_max", max(counts.values()), digits=0)
    emit("peak_device_v", worst[0])


def pin_edges(folder: Path, scope=SCOPE) -> None:
    folder = Path(folder)
    worst = (-1.0, "", ("", ""), "")
    for run in ("pin_toggled", "pin_ramp"):
        data = read_wrdata(folder / f"{run}.txt")
        peak, device, pair = peak_device_voltage(data, folder, scope)
        if peak > worst[0]:
            worst = (peak, device, pair, run)
        if run == "pin_ramp":
            ready = ready_wave(data)
            edges = logic_edges(need(data, "time"), ready, need(data, "v(vdd)"), start_low=False)
            emit("ramp_ready_edges", edges, digits=0)
    print(f"worst device: {worst[1]}, between {worst[2][0]} and {worst[2][1]}, in {worst[3]}")
    emit("peak_device_v", worst[0])


# the band change runs both los, so a window holds whole periods of every tone
# on a 5 MHz grid: 2.44 and 2.45 GHz at the 2.44 GHz input, 915 and 925 MHz at
# the 915 MHz input, both los and the ifs at 300 and 310 MHz
BAND_WINDOW = 200e-9
BAND_STRIDE = 20e-9
BAND_TONES = (2.44e9, 2.45e9, 2.14e9, 915e6, 925e6, 615e6, 310e6)
UNSELECTED_IF = 310e6
# available amplitudes: the selected channel's tone at -50 dBm, the unselected one's at 0 dBm
SELECTED_AVAILABLE = 1e-3
UNSELECTED_AVAILABLE = 0.31623
BAND_PIN = "v(band_915_src)"
BAND_SCOPE = ("xcore", "xcore_915", "xmixer.xcin", "xmixer_915")


def band_change(folder: Path, to_915: bool) -> None:
    """One band change, to the 915 MHz channel or back to the 2.44 GHz one,
    with the band pin's dc sweep in the run to 915 MHz."""
    folder = Path(folder)
    name = "band_to_915" if to_915 else "band_to_244"
    data = read_raw(folder / f"{name}.raw")
    t = need(data, "time")
    v_if = need(data, "v(if_p)") - need(data, "v(if_n)")
    i_m1 = coil_current(data, folder, "xls915" if to_915 else "xls")
    edges = edge_starts(t, need(data, BAND_PIN))
    if [rising for _, rising in edges] != [to_915]:
        raise MeasurementError(f"expected one {'rising' if to_915 else 'falling'} band edge, found {len(edges)} edges")
    edge = edges[0][0]
    stop = float(t[-1])
    settle = settling_time(t, v_if, i_m1, edge, stop, BAND_WINDOW, BAND_STRIDE, BAND_TONES)

    start = stop - BAND_WINDOW
    selected = tone_amplitude(t, v_if, F_IF, start, stop, tones=BAND_TONES) / SELECTED_AVAILABLE
    unselected = tone_amplitude(t, v_if, UNSELECTED_IF, start, stop, tones=BAND_TONES + (F_IF,))
    unselected /= UNSELECTED_AVAILABLE
    if unselected <= 0:
        raise MeasurementError(f"no 310 MHz output in the window before {stop * 1e9:.0f} ns")

    peak, device, pair = peak_device_voltage(data, folder, BAND_SCOPE)
    print(f"worst device: {device}, between {pair[0]} and {pair[1]}")
    emit("settle_ns", settle * 1e9)
    emit("isolation_db", 20 * math.log10(selected / unselected))
    emit("peak_device_v", peak)
    if to_915:
        band_pin_sweep(folder)


def band_pin_sweep(folder: Path) -> None:
    sweep = read_wrdata(folder / "band_to_915_dc.txt")
    pin = need(sweep, "v(band_915)")
    if pin.size < 2:
        raise MeasurementError(f"{sweep.path}: the band sweep has {pin.size} points")
    m1 = coil_current(sweep, folder, "xls")
    m1_915 = coil_current(sweep, folder, "xls915")
    low, high = np.argmin(pin), np.argmax(pin)
    if m1[low] <= 0 or m1_915[high] <= 0:
        raise MeasurementError(f"{sweep.path}: the selected channel's m1 carries no current")
    share = np.maximum(m1 / m1[low], m1_915 / m1_915[high])
    # a dc sweep through the receiver's hysteresis can land on its unstable
    # midpoint, where both channels are off, so the row bounds the supply
    # current: a mid-rail pin must never run both channels at once
    supply = -need(sweep, "i(vdd)")
    ends = max(supply[low], supply[high])
    if ends <= 0:
        raise MeasurementError(f"{sweep.path}: no supply current at the sweep's ends")
    idle = []
    for end, coils in ((high, ("xls", "xld", "xl2")), (low, ("xls915", "xld915", "xl2915"))):
        idle.append(sum(abs(float(coil_current(sweep, folder, name)[end])) for name in coils))
    emit("m1_current_ratio_min", float(np.min(share)))
    emit("supply_ratio_max", float(np.max(supply)) / ends)
    emit("unselected_244_ua", idle[0] * 1e6)
    emit("unselected_915_ua", idle[1] * 1e6)
    emit("unselected_ua", max(idle) * 1e6)
