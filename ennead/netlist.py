# ----------------------------------------------------------------------------
# netlist.py   Flattened device terminals of a SPICE netlist
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass


@dataclass
class Device:
    path: str
    model: str
    nodes: tuple


def _cards(text):
    """Logical lines, with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, instance cards)} of every .subckt in the text."""
    found, current = {}, None
    for card in _cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = found.setdefault(words[1].lower(), (ports, []))
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            current[1].append(card)
    return found


def _instance(card):
    words = card.split()
    plain = [word for word in words[1:] if "=" not in word]
    return words[0], plain[-1].lower(), plain[:-1]


def flatten(text, top_card, leaves):
    """Every instance of a leaf subcircuit below top_card, with ngspice's node names."""
    library = subcircuits(text)
    devices = []

    def expand(card, path_prefix, mapping):
        name, model, nodes = _instance(card)
        path = f"{path_prefix}{name}".lower()
        actual = tuple(mapping.get(node.lower(), f"{path_prefix}{node}".lower()) if path_prefix
                       else node.lower() for node in nodes)
        if model in leaves:
            devices.append(Device(path, model, actual))
            return
        if model not in library:
            raise KeyError(f"subcircuit {model} of {path} is not defined")
        ports, cards = library[model]
        if len(ports) != len(actual):
            raise ValueError(f"{path}: {len(actual)} nodes for the {len(ports)} ports of {model}")
        inner = {port.lower(): node for port, node in zip(ports, actual)}
        inner |= {"0": "0", "gnd": "0"}

        class Local(dict):
            def get(self, key, default=None):
                return super().get(key, f"{path}.{key}")

        for child in cards:
            expand(child, f"{path}.", Local(inner))

    expand(top_card, "", {})
    return devices
