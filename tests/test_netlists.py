"""The product's netlists hold devices, instances and wire estimates only."""

from pathlib import Path

import pytest

from balqua.netlist import statements

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.spice"))
PROBED = ROOT / "benches" / "pixel_probed.spice"

# element letters of ideal sources, controlled sources (amplifiers), switches,
# transmission lines (delays) and code models
IDEAL = {
    "V": "voltage source", "I": "current source", "B": "behavioural source",
    "E": "controlled source", "F": "controlled source", "G": "controlled source", "H": "controlled source",
    "S": "switch", "W": "switch", "T": "transmission line", "O": "transmission line",
    "U": "transmission line", "A": "code model",
}


def elements(path):
    return [line for line in statements(path.read_text()) if not line.startswith(".")]


def subcircuit(path, name):
    """The ports and the element lines, as word lists, of subcircuit NAME."""
    ports, body, inside = None, [], False
    for line in statements(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside and not line.startswith("."):
            body.append(words)
    if ports is None:
        raise ValueError(f"{path.name} holds no subcircuit {name}")
    return ports, body


def test_there_are_cells():
    names = {path.stem for path in CELLS}
    assert {"pixel", "aqc", "holdoff", "lshift", "mono", "kswitch"} <= names


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_cell_holds_no_ideal_element(path):
    found = [f"{line.split()[0]} ({IDEAL[line[0].upper()]})" for line in elements(path) if line[0].upper() in IDEAL]
    assert not found, f"{path.relative_to(ROOT)} holds {', '.join(found)}"


def test_probed_pixel_is_the_top_level_with_supply_probes():
    ports, product = subcircuit(ROOT / "cells" / "pixel.spice", "pixel")
    probed_ports, probed = subcircuit(PROBED, "pixel_probed")
    assert probed_ports == ports
    probes = [words for words in probed if words[0][0].upper() == "V"]
    # each probe is a 0 V source from a rail pin to a net of its own
    assert probes and all(len(words) == 4 and words[1] in ports and words[3] == "0" for words in probes)
    rail = {words[2]: words[1] for words in probes}
    assert len(rail) == len(probes) and not set(rail) & set(ports)
    rest = [[words[0]] + [rail.get(net, net) for net in words[1:]] for words in probed if words not in probes]
    assert sorted(rest) == sorted(product)
    # every probed net feeds a block
    fed = {net for words in probed if words[0][0].upper() == "X" for net in words[1:-1]}
    assert set(rail) <= fed


def test_pixel_bench_reads_every_probe():
    _, probed = subcircuit(PROBED, "pixel_probed")
    probes = {words[0].lower() for words in probed if words[0][0].upper() == "V"}
    bench = (ROOT / "benches" / "pixel.spice").read_text().lower()
    assert "pixel_probed" in bench
    assert all(f"v.xpixel.{probe}#branch" in bench for probe in probes)
