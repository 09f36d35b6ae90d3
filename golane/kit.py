"""Capacitance-only netlists of the kit's standard cells.

The kit's cell netlists carry the layout's resistance and capacitance. Their wire resistances
(0.03 to 20 ohm against kilohms of channel) form time constants far below a femtosecond, which
add thousands of nodes to a lane deck and nothing that it can resolve. A cell is therefore
flattened, every node that a resistor joins is merged into one, and the capacitors are kept.
The fingers of a wide cell are then identical devices on the same nodes, and each such set is
written as one device line with m, which ngspice evaluates once and which gives exactly the
currents of the separate fingers.
"""

import re
from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def read_library(text):
    """Subcircuits of a SPICE library by upper-case name, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise KitError("a continuation line opens the library")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    library, current = {}, None
    for number, line in enumerate(joined, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise KitError(f"line {number}: .subckt {words[1]} inside {current.name}")
            if len(words) < 2:
                raise KitError(f"line {number}: .subckt without a name")
            current = Subcircuit(words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise KitError(f"line {number}: .ends outside a subcircuit")
            library[current.name.upper()] = current
            current = None
        elif current is not None:
            current.lines.append(line.split("$")[0].split())
    if current is not None:
        raise KitError(f"subcircuit {current.name} has no .ends")
    return library


def _elements(library, name, prefix, mapping):
    """Devices, resistors and capacitors of a subcircuit with its instances expanded, each as
    (kind, name, nodes, values) with nodes named in the top cell."""
    cell = library[name.upper()]

    def node(local):
        key = local.upper()
        if key in mapping:
            return mapping[key]
        return prefix + local

    found = []
    for words in cell.lines:
        kind = words[0][0].lower()
        if kind == "x":
            child = words[-1]
            if child.upper() not in library:
                raise KitError(f"{cell.name}: instance {words[0]} of unknown {child}")
            child_ports = library[child.upper()].ports
            if len(words) - 2 != len(child_ports):
                raise KitError(f"{cell.name}: instance {words[0]} has {len(words) - 2} nodes, "
                               f"{child} has {len(child_ports)} ports")
            child_mapping = {port.upper(): node(local)
                             for port, local in zip(child_ports, words[1:-1])}
            found += _elements(library, child, f"{prefix}{words[0]}.", child_mapping)
        elif kind == "m":
            if len(words) < 6:
                raise KitError(f"{cell.name}: device {words[0]} has too few fields")
            values = [word for word in words[6:] if word.split("=")[0].lower() in ("l", "nfin")]
            found.append(("m", words[0], [node(n) for n in words[1:5]], [words[5]] + values))
        elif kind in "rc":
            if len(words) < 4:
                raise KitError(f"{cell.name}: element {words[0]} has too few fields")
            found.append((kind, words[0], [node(n) for n in words[1:3]], [words[3]]))
        else:
            raise KitError(f"{cell.name}: element {words[0]} is not a device, resistor, "
                           "capacitor or instance")
    return found


def capacitance_only(library, name):
    """The cell as one flat subcircuit: devices (named with N for the kit's OSDI models),
    resistors shorted, every capacitor kept on the merged nodes, the ports in the kit's order."""
    if name.upper() not in library:
        raise KitError(f"no cell {name} in the library")
    cell = library[name.upper()]
    ports = cell.ports
    elements = _elements(library, name, "", {port.upper(): port for port in ports})

    # nodes joined by resistors become one, named after a port where there is one
    parent = {}

    def find(node):
        key = node.upper()
        while parent.get(key, key) != key:
            key = parent[key]
        return key

    port_keys = {port.upper() for port in ports}
    for kind, label, nodes, _ in elements:
        if kind != "r":
            continue
        first, second = find(nodes[0]), find(nodes[1])
        if first == second:
            continue
        if first in port_keys and second in port_keys:
            raise KitError(f"{name}: resistor {label} joins ports {first} and {second}")
        if second in port_keys:
            first, second = second, first
        parent[second] = first

    names = {port.upper(): port for port in ports}

    def spelled(node):
        key = find(node)
        return names.get(key, re.sub(r"[^A-Za-z0-9_]", "_", key.lower()))

    # identical devices on the same nodes, each set written once under the name of its first
    fingers = {}
    for kind, label, nodes, values in elements:
        if kind == "m":
            fingers.setdefault((*(spelled(n) for n in nodes), *values), []).append(label)

    lines = [f".subckt {cell.name} {' '.join(ports)}"]
    capacitors = 0
    for kind, label, nodes, values in elements:
        if kind == "m":
            device = (*(spelled(n) for n in nodes), *values)
            same = fingers[device]
            if same[0] == label:
                count = [f"m={len(same)}"] if len(same) > 1 else []
                lines.append(" ".join(["N" + label, *device, *count]))
        elif kind == "c":
            first, second = spelled(nodes[0]), spelled(nodes[1])
            if first.upper() == second.upper():
                continue
            capacitors += 1
            lines.append(f"c{capacitors} {first} {second} {values[0]}")
    lines.append(f".ends {cell.name}")
    if not any(line.startswith("N") for line in lines):
        raise KitError(f"{name} has no device")
    return "\n".join(lines) + "\n"
