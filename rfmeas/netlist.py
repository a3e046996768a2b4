"""Kit devices of a simulated netlist, with their terminals as ngspice names them.

A run folder holds the deck signoff ran (run.sp, its includes inlined) and the
cells it put beside it (cells.spice). Instances are expanded down to the kit's
devices, and each terminal becomes the net's name in the simulator's vectors:
v(xcore.xmode.ready) in a schematic, v(xcore.xmode_ready) in Magic's flat
extraction of the core.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from rfmeas.errors import MeasurementError

KIT_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd", "vss"}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple


def _lines(text):
    """Logical lines of a netlist, lower case, continuations joined, comments
    and control blocks dropped."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
            continue
        if line.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(paths):
    """Subcircuits (name -> (ports, instances)) and the top level's instances
    of the netlists at paths, read in order. An instance is (name, nodes, subckt)."""
    subckts = {}
    top = []
    body = top
    current = None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: netlist not found")
        for line in _lines(path.read_text(errors="replace")):
            fields = line.split()
            if fields[0] == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{path}: .subckt {fields[1]} inside {current}")
                if len(fields) < 2:
                    raise MeasurementError(f"{path}: .subckt without a name")
                current = fields[1]
                ports = [f for f in fields[2:] if "=" not in f and f != "params:"]
                body = []
                subckts[current] = (ports, body)
            elif fields[0] == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends outside a subcircuit")
                current = None
                body = top
            elif fields[0].startswith("x"):
                positional = [f for f in fields[1:] if "=" not in f]
                if len(positional) < 2:
                    raise MeasurementError(f"{path}: instance {fields[0]} has no nodes")
                body.append((fields[0], positional[:-1], positional[-1]))
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current} has no .ends")
    return subckts, top


def _net(prefix, net, ports):
    if net in ports:
        return ports[net]
    if net in GROUND:
        return net
    return f"{prefix}.{net}" if prefix else net


def devices(paths, scope):
    """Kit devices under the top-level instances or instance paths in scope
    (such as "xcore" or "xmixer.xcin"), in netlist order."""
    subckts, top = read(paths)
    found = []

    def expand(instances, prefix, ports):
        for name, nodes, cell in instances:
            path = f"{prefix}.{name}" if prefix else name
            nets = tuple(_net(prefix, node, ports) for node in nodes)
            if cell in subckts:
                inner_ports, body = subckts[cell]
                if len(inner_ports) != len(nets):
                    raise MeasurementError(
                        f"{path}: {len(nets)} nodes for subcircuit {cell} of {len(inner_ports)} ports"
                    )
                expand(body, path, dict(zip(inner_ports, nets)))
            elif cell.startswith(KIT_PREFIX):
                found.append(Device(path, cell, nets))
            else:
                raise MeasurementError(f"{path}: subcircuit {cell} is not defined")

    expand(top, "", {})
    chosen = [d for d in found if any(d.name == s or d.name.startswith(s + ".") for s in scope)]
    missing = [s for s in scope if not any(d.name == s or d.name.startswith(s + ".") for d in found)]
    if missing:
        raise MeasurementError(f"no kit device under {', '.join(missing)} in the netlist")
    return chosen


def vector(net):
    return "0" if net in GROUND else f"v({net})"


def merge_resistor_chains(chosen, probed):
    """Resistor segments joined by nets that are not probed, as one device
    between the probed ends. Magic draws a long res_high_po as several bodies
    in series, and their inner nets carry no name a testbench can save; an
    inner segment's voltage lies between the chain's ends."""
    resistors = [d for d in chosen if "res_" in d.model and len(d.terminals) == 3]
    others = [d for d in chosen if d not in resistors]
    hidden = lambda net: net not in GROUND and vector(net) not in probed
    touching = {}
    for d in resistors:
        for net in d.terminals[:2]:
            if hidden(net):
                touching.setdefault(net, []).append(d)
    merged = []
    seen = set()
    for d in resistors:
        if d.name in seen:
            continue
        group = {d.name: d}
        ends = []
        stack = [d]
        while stack:
            current = stack.pop()
            for net in current.terminals[:2]:
                if not hidden(net):
                    ends.append(net)
                    continue
                for other in touching.get(net, []):
                    if other.name not in group:
                        group[other.name] = other
                        stack.append(other)
        seen.update(group)
        if len(group) == 1:
            merged.append(d)
            continue
        terminals = tuple(dict.fromkeys(ends + [d.terminals[2]]))
        merged.append(Device("+".join(sorted(group)), d.model, terminals))
    return others + merged


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text)
    if not found:
        raise MeasurementError(f"'{text}' is not a number")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


def coil(path, name):
    """Nodes and series resistance of the top-level coil instance name in the
    netlist at path. The resistance is 2 pi f l / q, with the coil cell's
    defaults (q 10, f 2.44 GHz)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist not found")
    for line in _lines(path.read_text(errors="replace")):
        fields = line.split()
        if fields[0] != name:
            continue
        if "coil" not in fields:
            raise MeasurementError(f"{path}: {name} is not a coil instance")
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        if "l" not in params:
            raise MeasurementError(f"{path}: coil {name} has no inductance")
        inductance = _number(params["l"])
        quality = _number(params.get("q", "10"))
        frequency = _number(params.get("f", "2.44e9"))
        return fields[1], fields[2], 2 * 3.141592653589793 * frequency * inductance / quality
    raise MeasurementError(f"{path}: no coil {name} at the top level")


def coil_series_resistance(path, name):
    return coil(path, name)[2]
