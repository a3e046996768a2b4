"""Merge the parallel fingers of Magic's extraction of the core into
multi-finger devices, and keep every capacitor.

Magic writes each finger of a generated MOSFET as a device of its own, so the
extracted core holds about 370 MOSFETs where the schematic holds 60, and the
mode_switch testbench runs about seven times longer. Fingers that share gate,
bulk, model, length and finger width and join the same two nets are one device
with nf fingers. Drain and source are taken in one order for each group, and
a finger drawn the other way round gives its source area and perimeter to the
group's drain. The kit's models bin on the width of one finger, which nf
keeps.

    python3 layout/merge_fingers.py build/extracted/core.spice OUT
"""

import re
import sys
from pathlib import Path

AREAS = ("ad", "pd", "as", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix, which Magic writes for a large perimeter (1.01674k)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_mos(fields):
    """(name, d, g, s, b, model, params) of a MOSFET line, or None."""
    if len(fields) < 6 or not fields[0].upper().startswith("X"):
        return None
    model = fields[5]
    if not re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
        return None
    params = {}
    for item in fields[6:]:
        key, sep, value = item.partition("=")
        if not sep:
            raise NetlistError(f"{fields[0]}: parameter '{item}' has no value")
        params[key.lower()] = value
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise NetlistError(f"{fields[0]}: no {key}")
    if params.get("nf", "1") != "1" or "m" in params:
        raise NetlistError(f"{fields[0]}: already has nf or m")
    return fields[0], *fields[1:5], model, params


def merge(lines):
    """Lines of the merged netlist."""
    groups = {}
    order = []
    out = []
    for number, line in enumerate(lines):
        fields = line.split()
        mos = parse_mos(fields) if fields else None
        if mos is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = mos
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, params["l"], params["w"])
        flipped = (drain, source) != ends
        areas = {k: spice_number(params[k]) for k in AREAS}
        if flipped:
            areas = {"ad": areas["as"], "pd": areas["ps"], "as": areas["ad"], "ps": areas["pd"]}
        if key not in groups:
            groups[key] = {"count": 0, **{k: 0.0 for k in AREAS}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for k in AREAS:
            group[k] += areas[k]

    text = []
    index = 0
    for item in out:
        if isinstance(item, tuple):
            (drain, source), gate, bulk, model, length, width = item
            group = groups[item]
            count = group["count"]
            total = spice_number(width) * count
            areas = " ".join(f"{k}={group[k]:.6g}" for k in AREAS)
            text.append(
                f"Xm{index} {drain} {gate} {source} {bulk} {model} {areas} "
                f"w={total:.6g} l={length} nf={count}"
            )
            index += 1
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"merge_fingers: {source} is missing (run signoff extract first)", file=sys.stderr)
        return 1
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        print(f"merge_fingers: {source} has continuation lines, which this reader does not join", file=sys.stderr)
        return 1
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"merge_fingers: {source} holds no subcircuit", file=sys.stderr)
        return 1
    try:
        merged = merge(lines)
    except NetlistError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* written by layout/merge_fingers.py from " + str(source) + "\n" + "\n".join(merged) + "\n")
    before = sum(1 for line in lines if parse_mos(line.split() or [""]))
    after = sum(1 for item in merged if item.startswith("Xm"))
    print(f"merge_fingers: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
