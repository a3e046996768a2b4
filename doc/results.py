"""Write the results tables of README.md from the values of the last
`signoff run` on signoff/frontend.toml and signoff/core.toml."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ss_hot_low_rc"]
def second_channel(row):
    """Rows of the 915 MHz channel and of the band change, which runs both."""
    return "915" in row["name"] or row["name"].startswith(("band_", "unselected"))


# each table: its configuration, the rows it takes and the netlist they ran on
TABLES = {
    "frontend": {
        "config": "frontend",
        "files": ["signoff/frontend.limits.toml", "signoff/frontend.toml"],
        "rows": lambda row: not second_channel(row),
        "netlist": "extracted core, schematic mixer and if_buffer",
    },
    "frontend_915": {
        "config": "frontend",
        "files": ["signoff/frontend.limits.toml", "signoff/frontend.toml"],
        "rows": second_channel,
        "netlist": "extracted core, schematic core_915, mixer, mixer_915 and if_buffer",
    },
    "core": {
        "config": "core",
        "files": ["signoff/core.limits.toml", "signoff/core.toml"],
        "rows": lambda row: True,
        "netlist": "extracted core",
    },
}
MODEL_NETLIST = "model"


def begin(name):
    config = TABLES[name]["config"]
    return f"<!-- results {name}: written by doc/results.py from the values of `signoff run signoff/{config}.toml` -->"


END = "<!-- end of results -->"


def rows(files):
    found = []
    for path in files:
        found += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return found


def bounds(row):
    """A row's limit in words, without its unit."""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def limit(row):
    text = bounds(row)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def read_values(name):
    path = ROOT / f"build/signoff/{name}/spec/values.csv"
    if not path.exists():
        sys.exit(f"{path} is missing: run signoff run signoff/{name}.toml first")
    return values_from(path)


def values_from(path):
    """Each row's value at each corner, and a mismatch row's samples as one list under (row, "mismatch")."""
    values = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            where = entry["where"]
            if " sample " in where:
                values.setdefault((entry["row"], "mismatch"), []).append(float(entry["value"]))
            else:
                values[(entry["row"], where)] = float(entry["value"])
    return values


def table(name):
    config = TABLES[name]
    values = read_values(config["config"])
    lines = [
        "| Row | Unit | Limit | " + " | ".join(CORNERS) + " | Netlist |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    for row in filter(config["rows"], rows(config["files"])):
        key = row["name"]
        if (key, "mismatch") in values:
            samples = values[(key, "mismatch")]
            cells = [f"{min(samples):.4g} to {max(samples):.4g} over {len(samples)} samples"]
            cells += [""] * (len(CORNERS) - 1)
        else:
            digits = ".6f" if not row.get("unit") else ".4g"
            cells = [f"{values[(key, c)]:{digits}}" if (key, c) in values else "" for c in CORNERS]
        if not any(cells):
            netlist = "not measured"
        elif row["figure"].startswith(("model.", "model_915.")):
            netlist = MODEL_NETLIST
        else:
            netlist = config["netlist"]
        lines.append(
            f"| {row['about']} | {row.get('unit', '')} | {limit(row)} | "
            + " | ".join(cells)
            + f" | {netlist} |"
        )
    return "\n".join(lines)


def main():
    readme = ROOT / "README.md"
    text = readme.read_text()
    for name in TABLES:
        start = begin(name)
        if start not in text:
            sys.exit(f"README.md has no results markers for {name}")
        head, rest = text.split(start, 1)
        if END not in rest:
            sys.exit(f"README.md has no end marker after the {name} results")
        _, tail = rest.split(END, 1)
        text = head + start + "\n" + table(name) + "\n" + END + tail
    readme.write_text(text)


if __name__ == "__main__":
    main()
