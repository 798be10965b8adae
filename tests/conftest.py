import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import os
import shutil
import subprocess

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def run_case_deck(name, folder):
    """Run the deck tests/cases/NAME.spice with ngspice in folder and return its raw file."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / f"{name}.spice", folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, env=environment,
                   check=True, capture_output=True, timeout=60)
    return folder / f"{name}.raw"
