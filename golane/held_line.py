"""The delay line held at one code, for benches that never change it, or with its pins in groups
that move together.

Units on one stage whose pins sit at the same level are identical parallel branches with
identical initial conditions, so each such group is written as one unit whose device and
capacitor lines carry m, with its pin tied through the tie resistance over the count.
The merge is exact but for the solver's rshunt, which puts one resistor on every node, so a
merged node keeps the shunt of a single unit.
"""

import re
from dataclasses import dataclass

from golane.codes import CodeError, thermometer

LINE = "delay_line"
TIE_OHMS = 100.0
RAILS = ("pin_high", "pin_low")

# element kinds whose m ngspice honours on the line itself; an m on a subcircuit call is
# ignored for the kit's devices
SCALABLE = ("n", "c", "r")

PIN = re.compile(r"u\d+$")
INLINE_COMMENT = re.compile(r"\s(\$|;|//)")


class HeldLineError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    rail: str
    pin: str  # the pin that the merged unit keeps
    count: int


@dataclass(frozen=True)
class MergedLine:
    text: str
    ports: list  # the line's ports less its pins, then the rails
    groups: list  # every merged unit, in the order of the text


def statements(text):
    """Statements of a netlist as (raw text, fields), continuations joined; comment lines and
    blank lines are dropped and inline comments are left out of the fields."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        continued = stripped.startswith("+")
        words = INLINE_COMMENT.split(" " + stripped.lstrip("+"), maxsplit=1)[0].split()
        if not continued:
            found.append((line, words))
        elif found:
            raw, fields = found[-1]
            found[-1] = (raw + "\n" + line, fields + words)
        else:
            raise HeldLineError(f"continuation with no statement before it: {stripped}")
    return found


def subcircuits(text):
    """Ports and body statements of every top-level subcircuit, by lower-case name."""
    found, current = {}, None
    for raw, fields in statements(text):
        directive = fields[0].lower()
        if directive == ".subckt":
            if current is not None:
                raise HeldLineError(f"subcircuit {fields[1]} is nested in {current}")
            if len(fields) < 2:
                raise HeldLineError(f"subcircuit with no name: {raw.strip()}")
            current = fields[1].lower()
            found[current] = ([field.lower() for field in fields[2:]], [])
        elif directive == ".ends":
            if current is None:
                raise HeldLineError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append((raw, [field.lower() for field in fields]))
    if current is not None:
        raise HeldLineError(f"subcircuit {current} has no .ends")
    return found


def plain(fields):
    return not any("=" in field or field == "params:" for field in fields)


def scaled_unit(name, ports, body, count):
    """A unit subcircuit whose device, capacitor and resistor lines carry m = count."""
    lines = [f".subckt {name}_x{count} {' '.join(ports)}"]
    for raw, fields in body:
        if fields[0][0] not in SCALABLE:
            raise HeldLineError(f"unit {name} holds a line that m cannot scale: {raw.strip()}")
        if any(field.startswith("m=") for field in fields):
            raise HeldLineError(f"unit {name} already carries m: {raw.strip()}")
        lines.append(" ".join(fields + [f"m={count}"]))
    lines.append(f".ends {name}_x{count}")
    return lines


def held_line(netlist, code, name="delay_line_held"):
    """Text of the delay line of netlist held at code, as subcircuit name with the line's ports
    less its pins, then the rails that high and low pins are tied to."""
    try:
        levels = dict(thermometer(code))
    except (CodeError, TypeError):
        raise HeldLineError(f"delay code {code!r} is not a code of the line") from None
    labels = {pin: RAILS[0] if high else RAILS[1] for pin, high in levels.items()}
    return merge_units(netlist, labels, RAILS, TIE_OHMS, name, f"held at code {code}").text


def merge_units(netlist, labels, rails, tie_ohms, name, note="merged"):
    """The delay line of netlist with every pin tied to the rail that labels gives it, as
    subcircuit name with the line's ports less its pins, then rails. Units of one stage tied
    to one rail are merged, and their pin is tied through tie_ohms over their count. Returns
    the text with its ports and merged units."""
    cells = subcircuits(netlist)
    if LINE not in cells:
        raise HeldLineError(f"the netlist has no subcircuit {LINE}")
    ports, body = cells[LINE]
    if not plain(ports):
        raise HeldLineError(f"{LINE} takes parameters")
    pins = [port for port in ports if PIN.match(port)]
    if sorted(pins) != sorted(labels):
        raise HeldLineError(f"{LINE} has pins {' '.join(pins)}, not u1 to u{len(labels)}")
    if set(labels.values()) - set(rails):
        raise HeldLineError(f"pins tied to {sorted(set(labels.values()) - set(rails))[0]}, "
                            f"which is not a rail")
    nodes = {field for _, fields in body for field in fields}
    if nodes & set(rails) or name in cells or len(set(rails)) != len(rails):
        raise HeldLineError(f"{LINE} already uses a name of the merged line")

    # units grouped by subcircuit, stage nodes and rail
    kept, groups, seen = [], {}, set()
    for raw, fields in body:
        used = [field for field in fields[1:] if field in labels]
        if not used:
            kept.append(raw)
            continue
        if not fields[0].startswith("x") or len(used) != 1 or not plain(fields):
            raise HeldLineError(f"a pin is used other than by one unit call: {raw.strip()}")
        pin, unit = used[0], fields[-1]
        if pin in seen:
            raise HeldLineError(f"pin {pin} drives more than one unit")
        seen.add(pin)
        unit_ports = cells[unit][0] if unit in cells else None
        if not unit_ports or len(unit_ports) != len(fields) - 2 or not plain(unit_ports):
            raise HeldLineError(f"unit call does not match a subcircuit: {raw.strip()}")
        connection = tuple("" if field == pin else field for field in fields[1:-1])
        groups.setdefault((unit, connection, labels[pin]), []).append((fields[0], pin))
    if seen != set(labels):
        missing = sorted(set(labels) - seen, key=lambda pin: int(pin[1:]))
        raise HeldLineError(f"pins with no unit: {' '.join(missing)}")

    # scaled units, then the line
    text = []
    for unit, count in sorted({(unit, len(members)) for (unit, _, _), members in groups.items()}):
        if f"{unit}_x{count}" in cells:
            raise HeldLineError(f"the netlist already has a subcircuit {unit}_x{count}")
        text += scaled_unit(unit, *cells[unit], count)
    outer = [port for port in ports if port not in labels] + list(rails)
    text += [f".subckt {name} {' '.join(outer)}"] + kept
    text.append(f"* units {note}")
    merged = []
    for (unit, connection, rail), members in groups.items():
        instance, pin = members[0]
        count = len(members)
        text.append(" ".join([instance] + [field or pin for field in connection]
                             + [f"{unit}_x{count}"]))
        text.append(f"rtie_{pin} {pin} {rail} {tie_ohms / count:.12g}")
        merged.append(Group(rail, pin, count))
    text.append(f".ends {name}")
    return MergedLine("\n".join(text) + "\n", outer, merged)
