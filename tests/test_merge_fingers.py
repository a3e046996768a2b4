import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"

sys.path.insert(0, str(SCRIPT.parent))
from merge_fingers import NetlistError, merge  # noqa: E402


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("Xm")}


def params(fields):
    return {key: value for key, _, value in (item.partition("=") for item in fields[6:])}


def test_fingers_become_one_device(cases):
    merged = merge((cases / "fingers.spice").read_text().splitlines())
    found = devices(merged)
    assert len(found) == 2
    fields = found["Xm0"]
    assert fields[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = params(fields)
    assert values["nf"] == "3"
    assert float(values["w"]) == pytest.approx(6.0)
    # the reversed finger gives its source side to the group's drain
    assert float(values["ad"]) == pytest.approx(0.3 + 0.6 + 0.7)
    assert float(values["as"]) == pytest.approx(0.4 + 0.5 + 0.8)
    assert float(values["pd"]) == pytest.approx(2.3 + 2.6 + 2.7)
    assert float(values["ps"]) == pytest.approx(2.4 + 2.5 + 2.8)
    assert params(found["Xm1"])["nf"] == "1"


def test_other_lines_are_kept(cases):
    merged = merge((cases / "fingers.spice").read_text().splitlines())
    assert "X4 a b vss sky130_fd_pr__res_high_po_0p35 l=13.5" in merged
    assert "C0 a b 1e-15" in merged
    assert merged[-1] == ".ends cell"


def test_device_with_nf_is_refused():
    line = "X9 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15 nf=2"
    with pytest.raises(NetlistError, match="already has nf or m"):
        merge([".subckt c a b g vss", line, ".ends c"])


def test_device_without_areas_is_refused():
    with pytest.raises(NetlistError, match="no ad"):
        merge(["X9 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15"])


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert "is missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_continuation_lines_fail(tmp_path):
    source = tmp_path / "cut.spice"
    source.write_text(".subckt c a\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1\n+ as=1 ps=1 w=2 l=0.15\n.ends c\n")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert "continuation" in result.stderr
