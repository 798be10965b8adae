"""Flattening of a SPICE deck to its MOS devices, with ngspice's node names."""

import re

from balqua.measure import MeasureError

MOS_MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")


def statements(text):
    """A deck's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    # Drop inline comments.
    return [re.split(r"\s;|\$ ", line)[0] for line in lines]


def _nodes(fields):
    """Instance fields up to the first parameter, model or subcircuit name last."""
    positional = [field for field in fields if "=" not in field]
    return positional[1:-1], positional[-1].lower()


def parse(text):
    """Subcircuits {name: (ports, instances)} and top-level instances of a deck's text."""
    subcircuits = {}
    top = []
    current = None
    for line in statements(text):
        # A braced expression can hold spaces and parentheses; only its place matters here.
        line = re.sub(r"\{[^{}]*\}", "0", line)
        fields = line.replace("(", " ").replace(")", " ").split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports = [port.lower() for port in fields[2:] if "=" not in port]
            current = (fields[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends with no .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("x"):
            nodes, model = _nodes(fields)
            instance = (fields[0].lower(), [node.lower() for node in nodes], model)
            (current[2] if current else top).append(instance)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def mos_devices(text):
    """Every kit MOS of a deck as (path, {d, g, s, b: ngspice node name})."""
    subcircuits, top = parse(text)
    devices = []

    def walk(instances, prefix, mapping):
        for name, nodes, model in instances:
            actual = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            if model in MOS_MODELS:
                if len(actual) != 4:
                    raise MeasureError(f"{prefix}{name}: a MOS needs four nodes")
                devices.append((prefix + name, dict(zip("dgsb", actual))))
            elif model in subcircuits:
                ports, children = subcircuits[model]
                if len(ports) != len(actual):
                    raise MeasureError(f"{prefix}{name}: {len(actual)} nodes for {len(ports)} ports of {model}")
                walk(children, f"{prefix}{name}.", dict(zip(ports, actual)))

    walk(top, "", {})
    if not devices:
        raise MeasureError("the deck holds no kit MOS device")
    return devices

