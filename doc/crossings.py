"""Shortest bench of each block at the crossings that CI does not run: doc/crossings.rst
with the extracted core, doc/crossings_schematic.rst with its schematic."""

import argparse
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

from results import bounds, rows

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/crossings"
CONFIG = "signoff/frontend.toml"
ROW_FILES = ("signoff/frontend.limits.toml", "signoff/frontend.toml")
CORES = 2
REPLAY = None
REPLAY_TEXT = """This page was written again from the saved output of those
    commands (--replay), once the script told a missed row apart from a
    failed run."""

# name, process, supply, temperature, resistors and MIMs
CROSSINGS = [
    ("ss_cold_low_rc", "ss", 1.7, -20, "low"),
    ("ff_cold_high_rc", "ff", 1.9, -20, "high"),
    ("ff_hot_1v7", "ff", 1.7, 85, None),
    ("ff_hot_1v9", "ff", 1.9, 85, None),
    ("sf", "sf", 1.8, 27, None),
    ("fs", "fs", 1.8, 27, None),
    ("tt_hot_1v7", "tt", 1.7, 85, None),
    ("tt_cold_1v9", "tt", 1.9, -20, None),
]

BENCHES = [
    ("match", "LNA"),
    ("noise", "LNA"),
    ("conversion", "mixer, IF buffer, image rejection and power"),
    ("mode_switch", "mode branch and bias"),
    ("strong_input", "strong input"),
]

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.+?) on the (.+?): (\S+)")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.+?); runs in ")


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=78)


def project_rows():
    return rows(ROW_FILES)


def limit_text(row):
    text = bounds(row)
    if row.get("unit"):
        text += f" {row['unit']}"
    notes = []
    if row.get("corners"):
        notes.append(f"holds at {', '.join(row['corners'])} only")
    if row.get("stretch"):
        notes.append("stretch")
    if notes:
        text += f" ({', '.join(notes)})"
    return text


def project_benches():
    """Benches that the project's configuration defines, with their decks."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    found = {}
    for path in includes:
        found.update({bench["name"]: bench for bench in tomllib.loads((ROOT / path).read_text()).get("bench", [])})
    found.update({bench["name"]: bench for bench in config.get("bench", [])})
    return found


def why_not_run(name, benches):
    bench = benches.get(name)
    if bench is None:
        return f"{CONFIG} has no bench {name} yet"
    deck = bench.get("deck")
    if deck and not (ROOT / deck).is_file():
        return f"its deck {deck} does not exist yet"
    return None


def write_config(netlist):
    lines = [
        "# written by doc/crossings.py: the project's configuration and the crossings",
        f'include = "{CONFIG}"',
        'name = "crossings"',
    ]
    for name, process, vdd, temp, rc in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if rc:
            lines += [f'res = "{rc}"', f'cap = "{rc}"']
    (BUILD / netlist).mkdir(parents=True, exist_ok=True)
    config = BUILD / netlist / "crossings.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def replayed(log, command):
    """What one command printed in the log of an earlier run of this script,
    with its exit status, as a finished process."""
    text = Path(log).read_text()
    head = " ".join(command)
    if head not in text:
        raise SystemExit(f"crossings: {log} holds no run of: {head}")
    chunk = text.split(head, 1)[1].split("\nsignoff sim ", 1)[0]
    crossing = command[command.index("--corner") + 1]
    status = re.search(rf"^crossings: {crossing}: signoff sim exited with (\d+)$", chunk, re.M)
    return subprocess.CompletedProcess(command, int(status.group(1)) if status else 0, chunk, "")


def run_crossing(config, crossing, benches, netlist, log=None):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", crossing, "-j", str(CORES)]
    if netlist == "schematic":
        command.append("--schematic")
    command += ["--out", f"build/crossings/{netlist}/{crossing}"]
    print(" ".join(command), flush=True)
    if log:
        result = replayed(log, command)
    else:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    sys.stdout.flush()

    figures = {}
    verdicts = {}
    used = None
    for line in result.stdout.splitlines():
        if line.startswith("row "):
            found = ROW_LINE.match(line)
            if not found:
                raise SystemExit(f"crossings: unparsed row line from signoff: {line}")
            try:
                value = float(found.group(4))
            except ValueError:
                value = None
            verdicts[found.group(1)] = (found.group(2), value)
            continue
        found = NETLIST_LINE.match(line)
        if found:
            used = found.group(1)
            continue
        found = FIGURE_LINE.match(line)
        if found and found.group(1) in benches and found.group(2) == crossing:
            values = {}
            for item in found.group(3).split(", "):
                name, equals, value = item.partition("=")
                if not equals:
                    raise SystemExit(f"crossings: unparsed figure '{item}' from signoff: {line}")
                values[name] = float(value)
            figures[found.group(1)] = values

    failure = None
    missed = any(verdict.startswith("missed") for verdict, _ in verdicts.values())
    # signoff sim exits 1 when a row is missed, which the page reports as a miss, not a failed run
    if result.returncode != 0 and not (result.returncode == 1 and missed):
        failure = f"signoff sim exited with {result.returncode}"
    elif used is None:
        failure = "signoff sim printed no netlist line"
    elif netlist == "extracted" and re.search(r"\bchematic of [^;]*\bcore\b", used):
        failure = "the core has no extraction yet, and signoff sim ran its schematic"
    return command, used, figures, verdicts, failure


def cell(value, verdict):
    text = f"{value:.5g}"
    if verdict is not None:
        text += f" {verdict}"
    return text


def bench_table(name, rows, results):
    crossings = [entry[0] for entry in CROSSINGS]
    names = []
    for crossing in crossings:
        for figure in results[crossing]["figures"].get(name, {}):
            if figure not in names:
                names.append(figure)
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench == name and figure not in names:
            names.append(figure)

    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Row and limit",
    ]
    lines += [f"     - {crossing}" for crossing in crossings]
    for figure in names:
        using = [row for row in rows if row["figure"] == f"{name}.{figure}"]
        for row in using or [None]:
            if row is None:
                label = "no row"
            else:
                label = f"{row['name']}, {limit_text(row)}"
            lines += [f"   * - {figure}", f"     - {label}"]
            for crossing in crossings:
                result = results[crossing]
                value = result["figures"].get(name, {}).get(figure)
                if value is None:
                    lines.append(f"     - {'not run' if name in result['skipped'] else 'none'}")
                    continue
                verdict = None
                if row is not None:
                    verdict = result["verdicts"].get(row["name"], ("no verdict", None))[0]
                lines.append(f"     - {cell(value, verdict)}")
    return lines


def worst_table(rows, results, benches):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Worst",
        "     - Crossing",
        "     - Verdict",
    ]
    for row in rows:
        seen = [
            (results[crossing]["verdicts"][row["name"]], crossing)
            for crossing, *_ in CROSSINGS
            if row["name"] in results[crossing]["verdicts"]
        ]
        seen = [item for item in seen if item[0][1] is not None]
        if not seen:
            bench = row["figure"].partition(".")[0]
            reason = "no verdict at any crossing" if bench in benches else f"{bench} is not run at the crossings"
            lines += [
                f"   * - {row['name']}",
                f"     - {limit_text(row)}",
                "     - not measured",
                "     - none",
                f"     - {reason}",
            ]
            continue
        if "min" in row:
            (verdict, value), crossing = min(seen, key=lambda item: item[0][1])
        else:
            (verdict, value), crossing = max(seen, key=lambda item: item[0][1])
        missed = sum(1 for (status, _), _ in seen if status != "met")
        verdict_text = verdict if not missed else f"{verdict}, {missed} of {len(seen)} crossings not met"
        lines += [
            f"   * - {row['name']}",
            f"     - {limit_text(row)}",
            f"     - {value:.5g}",
            f"     - {crossing}",
            f"     - {verdict_text}",
        ]
    return lines


def page(netlist):
    return ROOT / ("doc/crossings.rst" if netlist == "extracted" else f"doc/crossings_{netlist}.rst")


def write(netlist, rows, results, commands, skipped_benches, failures):
    crossing_rows = []
    for name, process, vdd, temp, rc in CROSSINGS:
        crossing_rows += [
            f"   * - {name}",
            f"     - {process}",
            f"     - {vdd:g}",
            f"     - {temp:g}",
            f"     - {rc or 'typical'}",
        ]
    bench_rows = []
    for name, block in BENCHES:
        reason = skipped_benches.get(name)
        bench_rows += [f"   * - {name}", f"     - {block}", f"     - {'not run, ' + reason if reason else 'run'}"]

    used = sorted({results[crossing]["netlist"] for crossing, *_ in CROSSINGS if results[crossing]["netlist"]})
    corners = [corner["name"] for corner in tomllib.loads((ROOT / ROW_FILES[0]).read_text()).get("corner", [])]
    intro = f"""
        CI judges the rows at the corners of the specification ({", ".join(corners)}). The
        crossings below are the other combinations of process, supply, temperature and the
        corners of the resistors and MIMs that the design can meet. R and C are typical where none is named. Each crossing runs the shortest bench
        of each block through signoff, and each figure is marked with signoff's own verdict
        on every row of the specification and of the project that uses it. A row that holds
        at tt only is marked as well, for information."""
    netlist_text = (
        f"The netlist of every run is the {used[0][0].lower() + used[0][1:]}."
        if len(used) == 1
        else "The runs used these netlists: " + ", ".join(used) + "."
    )
    run = f"""
        The figures come from `signoff sim` on the generated configuration
        build/crossings/{netlist}/crossings.toml, which includes {CONFIG} and adds the crossings as
        corners. Each crossing is one command, with at most {CORES} simulations at once,
        and the figures are those that signoff printed. The script ran with --netlist
        {netlist}. {netlist_text} {REPLAY_TEXT if REPLAY else ""}"""

    text = [
        ".. written by doc/crossings.py from its own signoff sim runs",
        "",
        f"Crossings, {netlist} core",
        "=" * len(f"Crossings, {netlist} core"),
        "",
        paragraph(intro),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - R and C",
        *crossing_rows,
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Block",
        "     - Status",
        *bench_rows,
        "",
    ]
    if failures:
        text += ["Failed runs", "-----------", ""]
        text += [f"* {crossing}: {reason}" for crossing, reason in failures]
        text.append("")

    text += ["Worst against each row", "----------------------", ""]
    text += worst_table(rows, results, [name for name, _ in BENCHES if name not in skipped_benches])
    text.append("")

    for name, _ in BENCHES:
        if name in skipped_benches:
            continue
        title = f"Bench {name}"
        text += [title, "-" * len(title), ""]
        text += bench_table(name, rows, results)
        text.append("")

    text += ["Runs", "----", "", paragraph(run)[:-1] + "::", ""]
    text += ["    " + " ".join(command) for command in commands]
    text.append("")
    page(netlist).write_text("\n".join(text))


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/crossings.py")
    parser.add_argument("--netlist", choices=["schematic", "extracted"], default="schematic")
    parser.add_argument("--replay", metavar="LOG", help="write the page from the saved output of an earlier run")
    args = parser.parse_args(argv)
    global REPLAY
    REPLAY = args.replay

    rows = project_rows()
    known = project_benches()
    skipped_benches = {}
    for name, _ in BENCHES:
        reason = why_not_run(name, known)
        if reason:
            skipped_benches[name] = reason
            print(f"crossings: {name} not run, {reason}", flush=True)
    benches = [name for name, _ in BENCHES if name not in skipped_benches]

    config = write_config(args.netlist)
    results = {}
    commands = []
    failures = []
    for crossing, *_ in CROSSINGS:
        command, used, figures, verdicts, failure = run_crossing(config, crossing, benches, args.netlist, args.replay)
        commands.append(command)
        for name in benches:
            if name not in figures and not failure:
                failure = f"signoff sim printed no figures of {name}"
        for row in rows:
            bench = row["figure"].partition(".")[0]
            if bench in benches and bench in figures and row["name"] not in verdicts and not failure:
                failure = f"signoff sim printed no verdict for row {row['name']}"
        if failure:
            failures.append((crossing, failure))
            print(f"crossings: {crossing}: {failure}", file=sys.stderr, flush=True)
        results[crossing] = {
            "netlist": used,
            "figures": figures,
            "verdicts": verdicts,
            "skipped": set(skipped_benches),
        }

    write(args.netlist, rows, results, commands, skipped_benches, failures)
    if failures or skipped_benches:
        undone = len(failures) + len(skipped_benches) * len(CROSSINGS)
        sys.exit(f"crossings: {page(args.netlist).relative_to(ROOT)} written, with {undone} crossing runs or bench runs not made")


if __name__ == "__main__":
    main(sys.argv[1:])
