import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_deck(tmp_path):
    """Run a deck from tests/cases in tmp_path and return the folder with its output."""

    def run(name):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail("ngspice is not on PATH")
        deck = tmp_path / name
        shutil.copyfile(CASES / name, deck)
        result = subprocess.run(
            [ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True
        )
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {name}:\n{result.stdout}\n{result.stderr}")
        return tmp_path

    return run
