from collections import Counter

import pytest

from conftest import ROOT

LINE = ROOT / "circuits" / "delay_line.sp"
PINS = [f"u{unit}" for unit in range(1, 95)]
PORTS = ["ck", "ckb"] + PINS + ["ckd", "ckdb", "vdd", "vss"]
STAGES = 24

# ngspice left a subcircuit of 101 nodes unconnected without a message
NODE_LIMIT = 100

WIRE = "{0.15f*wire}"


def read(text):
    """Subcircuits of a netlist as {name: (ports, element lines)}."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is None:
            raise ValueError(f"outside any subcircuit: {line}")
        else:
            subckts[current][1].append(words)
    return subckts


def flatten(subckts, name="delay_line", nodes=None, path=""):
    """Devices as (model, nodes, parameters) and capacitors as ("c", nodes, value)."""
    ports, body = subckts[name]
    nodes = nodes or {port: port for port in ports}

    def net(node):
        return nodes.get(node, f"{path}{node}")

    devices = []
    for words in body:
        kind = words[0][0].lower()
        if kind == "n":
            devices.append((words[5], tuple(net(node) for node in words[1:5]),
                            tuple(sorted(words[6:]))))
        elif kind == "c":
            devices.append(("c", (net(words[1]), net(words[2])), words[3]))
        elif kind == "x":
            child = words[-1]
            if child not in subckts:
                raise ValueError(f"{words[0]} calls an unknown subcircuit {child}")
            formal = subckts[child][0]
            if len(formal) != len(words) - 2:
                raise ValueError(f"{words[0]} has {len(words) - 2} nodes for {len(formal)} ports")
            devices += flatten(subckts, child, dict(zip(formal, map(net, words[1:-1]))),
                               f"{path}{words[0]}.")
        else:
            raise ValueError(f"unexpected element {words[0]}")
    return devices


def halves(transistors):
    """Nets along each half from its input, the input stage's output first. Both halves are
    followed together, so that a cross-coupling device is not taken for the next stage."""
    kinds = {}
    for model, (drain, gate, source, _), _ in transistors:
        if (model[0], source) in (("n", "vss"), ("p", "vdd")):
            kinds.setdefault((gate, drain), set()).add(model[0])
    outputs = {}
    for (gate, drain), found in kinds.items():
        if found == {"n", "p"}:
            outputs.setdefault(gate, []).append(drain)
    half_a, half_b = ["ck"], ["ckb"]
    while True:
        taken = set(half_a) | set(half_b)
        next_a = [net for net in outputs.get(half_a[-1], []) if net not in taken]
        next_b = [net for net in outputs.get(half_b[-1], []) if net not in taken]
        if len(next_a) != 1 or len(next_b) != 1:
            return half_a[1:], half_b[1:]
        half_a.append(next_a[0])
        half_b.append(next_b[0])


def placement(transistors):
    """Switches of each pin on each half as (stage, model, switched net)."""
    half_a, half_b = halves(transistors)
    switches = {}
    for model, (drain, gate, source, _), _ in transistors:
        if gate in PINS:
            for side, half in enumerate((half_a, half_b)):
                if drain in half:
                    found = (half.index(drain), model, source)
                    switches.setdefault(gate, ([], []))[side].append(found)
    return half_a, half_b, switches


def problems(text):
    subckts = read(text)
    if "delay_line" not in subckts:
        raise ValueError("no delay_line subcircuit")
    found = []

    for name, (ports, _) in subckts.items():
        if len(ports) > NODE_LIMIT:
            found.append(f"{name} has {len(ports)} ports")
    if subckts["delay_line"][0] != PORTS:
        found.append("delay_line's ports differ from ck ckb u1 ... u94 ckd ckdb vdd vss")

    devices = flatten(subckts)
    transistors = [device for device in devices if device[0] != "c"]
    half_a, half_b, switches = placement(transistors)
    if half_a[STAGES + 2:] != ["ckdb"] or half_b[STAGES + 2:] != ["ckd"]:
        found.append("the halves are not 27 inversions from ck to ckdb and from ckb to ckd")

    capacitors = Counter(gate for _, (drain, gate, source, bulk), _ in transistors
                         if drain == source == bulk == "vss")
    units = {}
    for pin in PINS:
        sides = switches.get(pin, ([], []))
        if [len(side) for side in sides] != [1, 1]:
            found.append(f"{pin} drives {len(sides[0])} and {len(sides[1])} switches on the halves")
            continue
        (stage_a, model_a, load_a), (stage_b, model_b, load_b) = sides[0][0], sides[1][0]
        if stage_a != stage_b or not 1 <= stage_a <= STAGES:
            found.append(f"{pin} switches stage {stage_a} and stage {stage_b}")
            continue
        if model_a != "nmos_slvt" or model_b != "nmos_slvt":
            found.append(f"{pin} switches through {model_a} and {model_b}")
        if capacitors[load_a] != 1 or capacitors[load_b] != 1 or load_a == load_b:
            found.append(f"{pin} does not switch one capacitor on each half")
        units[int(pin[1:])] = stage_a

    for unit in range(1, 94):
        if unit in units and unit + 1 in units and units[unit] % 2 == units[unit + 1] % 2:
            parity = "odd" if units[unit] % 2 else "even"
            found.append(f"units {unit} and {unit + 1} are both on {parity} stages")
    for stage, count in sorted(Counter(units.values()).items()):
        if count not in (3, 4):
            found.append(f"stage {stage} carries {count} units")
    if len(units) == len(PINS) and len(set(units.values())) != STAGES:
        found.append(f"units sit on {len(set(units.values()))} of {STAGES} stages")

    wired = Counter(nodes[0] for model, nodes, value in devices if model == "c" and value == WIRE)
    for net in {node for _, nodes, _ in devices for node in nodes} - {"ck", "ckb", "vdd", "vss"}:
        if wired[net] != 1:
            found.append(f"{net} carries {wired[net]} wire loads")
    return found


@pytest.fixture(scope="module")
def text():
    return LINE.read_text()


def test_the_line_is_sound(text):
    assert problems(text) == []


def test_every_subcircuit_within_the_simulator_limit(text):
    assert all(len(ports) <= NODE_LIMIT for ports, _ in read(text).values())
    assert len(read(text)["delay_line"][0]) == NODE_LIMIT


def test_units_four_or_three_a_stage_and_alternating(text):
    transistors = [device for device in flatten(read(text)) if device[0] != "c"]
    _, _, switches = placement(transistors)
    order = [switches[pin][0][0][0] for pin in PINS]
    assert sorted(Counter(order).values()) == [3, 3] + [4] * 22
    assert all(order[unit] % 2 != order[unit + 1] % 2 for unit in range(93))


def edit(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("xu40 a16 b16 u40", "xu40 a17 b17 u40", "units 40 and 41 are both on odd stages"),
    ("xu40 a16 b16 u40", "xu40 a16 b16 u41", "u40 drives 0 and 0 switches"),
    ("xu40 a16 b16 u40", "xu40 a16 b17 u40", "u40 switches stage 16 and stage 17"),
    ("xu94 a22 b22 u94 vss delay_unit\n", "", "u94 drives 0 and 0 switches"),
    ("Nsb b u cb vss nmos_slvt", "Nsb b u cb vdd pmos_slvt", "through nmos_slvt and pmos_slvt"),
    ("+ ckd ckdb vdd vss", "+ u95 ckd ckdb vdd vss", "delay_line has 101 ports"),
    ("cw_ca ca vss {0.15f*wire}\n", "", "carries 0 wire loads"),
    ("xs12 a11 b11 a12 b12", "xs12 a11 b11 a12 b11", "not 27 inversions"),
])
def test_a_broken_line_fails(text, old, new, message):
    found = problems(edit(text, old, new))
    assert any(message in problem for problem in found), found


@pytest.mark.parametrize("old, new", [
    ("xu40 a16 b16 u40 vss", "xu40 a16 b16 vss"),
    ("vss delay_unit\n", "vss delay_cell\n"),
    (".subckt delay_line", ".subckt delay_lines"),
    ("Nca vss ca vss vss", "Rca vss ca"),
])
def test_a_garbled_line_is_refused(text, old, new):
    with pytest.raises(ValueError):
        problems(edit(text, old, new))


def test_a_truncated_line_fails(text):
    found = problems(text[:text.index("xu49 ")])
    assert "u49 drives 0 and 0 switches on the halves" in found
    assert "u94 drives 0 and 0 switches on the halves" in found
    assert "u48 drives 0 and 0 switches on the halves" not in found
