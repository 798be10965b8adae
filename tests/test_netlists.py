"""The product's netlists hold devices, instances and wire estimates only."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.spice"))

# element letters of ideal sources, controlled sources (amplifiers), switches,
# transmission lines (delays) and code models
IDEAL = {
    "V": "voltage source", "I": "current source", "B": "behavioural source",
    "E": "controlled source", "F": "controlled source", "G": "controlled source", "H": "controlled source",
    "S": "switch", "W": "switch", "T": "transmission line", "O": "transmission line",
    "U": "transmission line", "A": "code model",
}


def elements(path):
    """The element lines of a netlist, continuation lines joined, comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path.name}: continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line for line in lines if not line.startswith(".")]


def test_there_are_cells():
    names = {path.stem for path in CELLS}
    assert {"pixel", "aqc", "holdoff", "lshift", "mono", "kswitch"} <= names


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_cell_holds_no_ideal_element(path):
    found = [f"{line.split()[0]} ({IDEAL[line[0].upper()]})" for line in elements(path) if line[0].upper() in IDEAL]
    assert not found, f"{path.relative_to(ROOT)} holds {', '.join(found)}"
