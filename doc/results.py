"""Write the results table of README.md from a signoff run's values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff/frontend.limits.toml", ROOT / "signoff/frontend.toml"]
VALUES = ROOT / "build/signoff/frontend/spec/values.csv"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
BEGIN = "<!-- results: written by doc/results.py from the values of `signoff run signoff/frontend.toml` -->"
END = "<!-- end of results -->"


def rows():
    found = []
    for path in CONFIGS:
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def table():
    values = {}
    netlists = {}
    with VALUES.open() as handle:
        for entry in csv.DictReader(handle):
            where = entry["where"]
            if " sample " in where:
                values.setdefault((entry["row"], "mismatch"), []).append(float(entry["value"]))
            else:
                values[(entry["row"], where)] = float(entry["value"])
            netlists[entry["row"]] = entry["netlist"]

    lines = [
        "| Row | Unit | Limit | " + " | ".join(CORNERS) + " | Netlist |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    for row in rows():
        name = row["name"]
        if (name, "mismatch") in values:
            samples = values[(name, "mismatch")]
            cells = [f"{min(samples):.4g} to {max(samples):.4g} over {len(samples)} samples"] + [""] * (len(CORNERS) - 1)
        else:
            digits = ".6f" if not row.get("unit") else ".4g"
            cells = [f"{values[(name, c)]:{digits}}" if (name, c) in values else "" for c in CORNERS]
        netlist = netlists.get(name, "not measured")
        lines.append(f"| {row['about']} | {row.get('unit', '')} | {limit(row)} | " + " | ".join(cells) + f" | {netlist} |")
    return "\n".join(lines)


def main():
    if not VALUES.exists():
        sys.exit(f"{VALUES} is missing: run signoff run signoff/frontend.toml first")
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + table() + "\n" + END + tail)


if __name__ == "__main__":
    main()
