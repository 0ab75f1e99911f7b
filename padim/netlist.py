"""Netlist and cell sizes of the sized core"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from padim import kit
from padim.topology import folded_cascode

TOPOLOGY = "folded_cascode"
SUBCIRCUIT = "core_opamp"
NETLIST = Path("netlist/core_opamp.spice")
CELL_SIZES = Path("sizing/core_cells.toml")
DRAWN_CELLS = Path("sizing/provisional.toml")

# The input pair is placed as the drawn input_pair cell (ports D1 D2 G1 G2 TAIL VSS)
PAIR_CELL = "input_pair"
PAIR_GROUP = "pair"
PAIR_DEVICES = ("M1A", "M1B")


@dataclass(frozen=True)
class Cell:
    name: str
    instance: str
    ports: tuple
    title: str


# The rest of the op-amp is drawn as three cells, whose layouts label these ports in this order.
# A transistor goes to opamp_p or opamp_n by the polarity of its model, and every passive to
# compensation.
CELLS = (
    Cell("opamp_p", "xp", ("FA", "FB", "A", "B", "OUT", "PB", "VBP", "VBN", "VDD"), "Pfets"),
    Cell("opamp_n", "xn", ("TAIL", "IBIAS", "A", "B", "MG", "SG", "OUT", "PB", "VBN", "VBP", "VSS"),
         "Nfets but the input pair"),
    Cell("compensation", "xcomp", ("SG", "OUT", "VSS"), "Miller compensation"),
)
POLARITY_CELLS = {-1: "opamp_p", 1: "opamp_n"}
PASSIVE_CELL = "compensation"

DEVICE_KEYS = ("name", "group", "model", "drain", "gate", "source", "bulk", "finger_w", "l", "fingers", "mult")
PASSIVE_KEYS = ("name", "model", "nodes", "w", "l", "mult")
CELL_KEYS = ("device", "finger_w", "l", "fingers")

# Tolerance of a size read from two files, in um
SAME_UM = 1e-9


@dataclass(frozen=True)
class PassiveModel:
    kind: str
    terminals: int
    width: float = None      # um, for a model whose name fixes the width


PASSIVE_MODELS = {
    "sky130_fd_pr__cap_mim_m3_1": PassiveModel("capacitor", 2),
    "sky130_fd_pr__res_high_po_0p69": PassiveModel("resistor", 3, 0.69),
}

# Passives of the folded cascode: the kind of each and its nodes, as the model connects them
PASSIVES = {
    "CC": ("capacitor", ("CZ", "OUT")),
    "RZ": ("resistor", ("B", "CZ", "VSS")),
}


# The output chopper CH2 sits between the first-stage outputs A and B and the gates that they drive
# in the op-amp: the mirror gates (MG, the diode connection) and the second stage's gate with Rz
# (SG). Both are ports of their own, so that the core's schematic joins them to A and B through CH2.
# The folding nodes FA and FB are ports for the ripple-reduction loop's correction pair.
PORTS = ("INP", "INN", "OUT", "IBIAS", "A", "B", "MG", "SG", "FA", "FB", "VDD", "VSS")
CHOPPED_GATES = {"M6A": ("A", "MG"), "M6B": ("A", "MG"), "M7": ("B", "SG")}
CHOPPED_PASSIVES = {"RZ": ("B", "SG")}


def chopped(nodes, swap):
    """Nodes with one moved from a first-stage output to the gate node that CH2 joins it to"""
    if swap is None:
        return list(nodes)
    old, new = swap
    if old not in nodes:
        raise NetlistError(f"{old} is not among the nodes {' '.join(nodes)}, so it cannot move to {new}")
    return [new if node == old else node for node in nodes]


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    group: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    finger_w: float
    length: float
    fingers: int

    @property
    def sizes(self):
        return (self.model, self.finger_w, self.length, self.fingers)


@dataclass(frozen=True)
class Passive:
    name: str
    model: str
    nodes: tuple
    width: float
    length: float
    mult: int


# Reading
def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {what} {path}: {error}") from None


def positive(value, where, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise NetlistError(f"{where}: {key} must be a number above 0, not {value!r}")
    return float(value)


def whole(value, where, key):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise NetlistError(f"{where}: {key} must be a whole number of at least 1, not {value!r}")
    return value


def word(value, where, key):
    if not isinstance(value, str) or not value or any(character.isspace() for character in value):
        raise NetlistError(f"{where}: {key} must be a name without spaces, not {value!r}")
    return value


def tables(data, key, where):
    entries = data.get(key)
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise NetlistError(f"{where} has no [[{key}]] tables")
    return entries


def lacking(entry, keys, where):
    missing = [key for key in keys if key not in entry]
    if missing:
        raise NetlistError(f"{where} lacks {', '.join(missing)}")


def read_transistor(entry, index, where):
    label = f"{where}, device {entry.get('name', index + 1)}"
    lacking(entry, DEVICE_KEYS, label)
    names = {key: word(entry[key], label, key) for key in DEVICE_KEYS[:7]}

    # Check the model against the kit before the topology, so that a wrong kit is named as such
    models = {device.model: device for device in kit.DEVICES.values()}
    if names["model"] not in models:
        raise NetlistError(f"{label}: the kit has no device {names['model']}; padim knows "
                           f"{', '.join(models)}")

    finger_w = positive(entry["finger_w"], label, "finger_w")
    length = positive(entry["l"], label, "l")
    fingers = whole(entry["fingers"], label, "fingers")
    mult = whole(entry["mult"], label, "mult")
    if mult != fingers:
        raise NetlistError(f"{label}: mult = {mult} differs from fingers = {fingers}; every finger is "
                           f"one unit of the device")
    return Transistor(**names, finger_w=finger_w, length=length, fingers=fingers)


def read_passive(entry, index, where):
    label = f"{where}, passive {entry.get('name', index + 1)}"
    lacking(entry, PASSIVE_KEYS, label)
    name = word(entry["name"], label, "name")
    model = word(entry["model"], label, "model")
    if model not in PASSIVE_MODELS:
        raise NetlistError(f"{label}: {model} is not a passive that padim places; it places "
                           f"{', '.join(PASSIVE_MODELS)}")
    kind = PASSIVE_MODELS[model]

    nodes = entry["nodes"]
    if not isinstance(nodes, list) or len(nodes) != kind.terminals:
        raise NetlistError(f"{label}: nodes must be a list of {kind.terminals} nodes for a {kind.kind}, "
                           f"not {nodes!r}")
    nodes = tuple(word(node, label, "nodes") for node in nodes)

    width = positive(entry["w"], label, "w")
    length = positive(entry["l"], label, "l")
    mult = whole(entry["mult"], label, "mult")

    # The netlist gives no W for a model whose name fixes it, so refuse any other width
    if kind.width is not None and abs(width - kind.width) > SAME_UM:
        raise NetlistError(f"{label}: w = {width:g} um, but {model} is {kind.width:g} um wide")
    return Passive(name, model, nodes, width, length, mult)


def read_sizing(path):
    """The transistors and passives of a folded-cascode sizing file, checked against the model"""
    where = f"sizing file {path}"
    data = read_toml(path, "sizing file")

    # Topology
    design = data.get("design")
    if not isinstance(design, dict) or "topology" not in design:
        raise NetlistError(f"{where}: [design] lacks topology")
    if design["topology"] != TOPOLOGY:
        raise NetlistError(f"{where} sizes a {design['topology']!r} op-amp; padim netlist writes only "
                           f"the {TOPOLOGY} core")

    # Transistors, each once and wired as the model wires it
    transistors = [read_transistor(entry, index, where)
                   for index, entry in enumerate(tables(data, "device", where))]
    expected = {row[0]: row for row in folded_cascode.DEVICES}
    seen = set()
    for device in transistors:
        if device.name not in expected:
            raise NetlistError(f"{where}: the {TOPOLOGY} core has no device {device.name}")
        if device.name in seen:
            raise NetlistError(f"{where}: device {device.name} stands twice")
        seen.add(device.name)
        name, group, kind, *terminals = expected[device.name]
        found = (device.group, device.model, device.drain, device.gate, device.source, device.bulk)
        wanted = (group, kit.DEVICES[kind].model, *terminals)
        if found != wanted:
            raise NetlistError(f"{where}: device {name} is group {found[0]}, {found[1]}, drain gate source "
                               f"bulk {' '.join(found[2:])}; the {TOPOLOGY} core has group {wanted[0]}, "
                               f"{wanted[1]}, {' '.join(wanted[2:])}")
    missing = [name for name in expected if name not in seen]
    if missing:
        raise NetlistError(f"{where} has no device {', '.join(missing)}")

    # Every device of a group is drawn at the group's sizes
    first = {}
    for device in transistors:
        other = first.setdefault(device.group, device)
        if not same_sizes(device.sizes, other.sizes):
            raise NetlistError(f"{where}: {device.name} is {describe(device.sizes)}, but {other.name} of "
                               f"group {device.group} is {describe(other.sizes)}")

    # Passives, each once and connected as the model connects it
    passives = [read_passive(entry, index, where) for index, entry in enumerate(tables(data, "passive", where))]
    names = [passive.name for passive in passives]
    if sorted(names) != sorted(PASSIVES):
        raise NetlistError(f"{where} has the passives {', '.join(names)}; the {TOPOLOGY} core has "
                           f"{', '.join(PASSIVES)}, once each")
    for passive in passives:
        kind, nodes = PASSIVES[passive.name]
        if PASSIVE_MODELS[passive.model].kind != kind or passive.nodes != nodes:
            raise NetlistError(f"{where}: passive {passive.name} is a {PASSIVE_MODELS[passive.model].kind} "
                               f"on {' '.join(passive.nodes)}; the {TOPOLOGY} core has a {kind} on "
                               f"{' '.join(nodes)}")
    return transistors, passives


def same_sizes(one, other):
    return one[0] == other[0] and one[3] == other[3] and all(
        abs(a - b) <= SAME_UM for a, b in zip(one[1:3], other[1:3]))


def describe(sizes):
    model, finger_w, length, fingers = sizes
    return f"{model} {finger_w:g} um / {length:g} um x {fingers}"


def check_pair(transistors, sizing_path, cells_path):
    """Refuse a pair that differs from the drawn cell that stands for it"""
    where = f"cell sizes {cells_path}"
    cell = read_toml(cells_path, "cell sizes").get(PAIR_CELL)
    if not isinstance(cell, dict):
        raise NetlistError(f"{where} has no [{PAIR_CELL}]")
    lacking(cell, CELL_KEYS, f"{where}, [{PAIR_CELL}]")
    drawn = (word(cell["device"], where, "device"), positive(cell["finger_w"], where, "finger_w"),
             positive(cell["l"], where, "l"), whole(cell["fingers"], where, "fingers"))
    pair = [device for device in transistors if device.group == PAIR_GROUP]
    for device in pair:
        if not same_sizes(device.sizes, drawn):
            raise NetlistError(f"sizing file {sizing_path}: pair device {device.name} is {describe(device.sizes)}, "
                               f"but the {PAIR_CELL} cell that stands for the pair is drawn at {describe(drawn)} "
                               f"in {cells_path}")


# Writing
def number(value):
    """A value in its shortest form that reads back exactly"""
    short = f"{value:g}"
    return short if float(short) == value else repr(float(value))


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    line: str


def transistor_instance(device):
    gate = chopped([device.gate], CHOPPED_GATES.get(device.name))[0]
    nodes = (device.drain, gate, device.source, device.bulk)
    return Instance(f"X{device.name}", nodes,
                    f"X{device.name} {' '.join(nodes)} {device.model} W={number(device.finger_w)} "
                    f"L={number(device.length)} nf=1 mult={device.fingers} m={device.fingers}")


def passive_instance(passive):
    width = f" W={number(passive.width)}" if PASSIVE_MODELS[passive.model].width is None else ""
    nodes = tuple(chopped(passive.nodes, CHOPPED_PASSIVES.get(passive.name)))
    return Instance(f"X{passive.name}", nodes, f"X{passive.name} {' '.join(nodes)} {passive.model}{width} "
                                               f"L={number(passive.length)} mult={passive.mult} m={passive.mult}")


def pair_instance(transistors):
    devices = {device.name: device for device in transistors}
    first, second = (devices[name] for name in PAIR_DEVICES)
    nodes = (first.drain, second.drain, first.gate, second.gate, first.source, first.bulk)
    return Instance("xpair", nodes, f"xpair {' '.join(nodes)} {PAIR_CELL}")


def cell_instances(transistors, passives):
    """The instances of each drawn cell, in the order of the sizing"""
    polarity = {device.model: device.polarity for device in kit.DEVICES.values()}
    members = {cell.name: [] for cell in CELLS}
    for device in transistors:
        if device.group != PAIR_GROUP:
            members[POLARITY_CELLS[polarity[device.model]]].append(transistor_instance(device))
    for passive in passives:
        members[PASSIVE_CELL].append(passive_instance(passive))
    return members


def check_ports(members, pair):
    """Refuse a cell that leaves off a net used outside it, or that has a port none of its devices use"""
    for cell in CELLS:
        # Nets that the op-amp's ports, the pair or another cell's devices use
        outside = set(PORTS) | set(pair.nodes)
        for other in CELLS:
            if other.name != cell.name:
                outside |= {node for instance in members[other.name] for node in instance.nodes}

        for instance in members[cell.name]:
            for node in instance.nodes:
                if node in outside and node not in cell.ports:
                    raise NetlistError(f"cell {cell.name}: net {node} of {instance.name} is needed outside the "
                                       f"cell but is not among its ports {' '.join(cell.ports)}")
        used = {node for instance in members[cell.name] for node in instance.nodes}
        unused = [port for port in cell.ports if port not in used]
        if unused:
            raise NetlistError(f"cell {cell.name}: port {', '.join(unused)} connects none of its devices")


def netlist_lines(transistors, passives, command, sizing_path):
    members = cell_instances(transistors, passives)
    pair = pair_instance(transistors)
    check_ports(members, pair)
    lines = ["* Core op-amp as sized",
             f"* Generated by `{command}` from {sizing_path}; do not edit.",
             "* The layout draws the op-amp as four cells, and each of them has a subcircuit of its own for",
             "* LVS. The pfets are placed in opamp_p, the other nfets in opamp_n, and Cc and Rz in compensation.",
             f"* The input pair is the {PAIR_CELL} cell of netlist/{PAIR_CELL}.spice, which a bench includes",
             "* together with the kit's models."]

    # Drawn cells
    for cell in CELLS:
        lines += ["", f"* {cell.title}", f".subckt {cell.name} {' '.join(cell.ports)}"]
        lines += [instance.line for instance in members[cell.name]]
        lines.append(".ends")

    # Op-amp from its cells
    lines += ["",
              "* MG (the mirror gates) and SG (the second stage's gate and Rz) are joined to the first-stage",
              "* outputs A and B by the output chopper. Tie A to MG and B to SG for the op-amp unchopped.",
              "* FA and FB are the folding nodes, where the ripple-reduction loop draws its correction.",
              f".subckt {SUBCIRCUIT} {' '.join(PORTS)}",
              pair.line]
    lines += [f"{cell.instance} {' '.join(cell.ports)} {cell.name}" for cell in CELLS]
    lines.append(".ends")
    return lines


def sizes_lines(transistors, passives, command, sizing_path):
    lines = ["# Core op-amp cell sizes",
             f"# Generated by `{command}` from {sizing_path}; do not edit.",
             "# One section a group of transistors, whose devices are each drawn at its sizes, and one a",
             "# passive. Lengths and widths are in um, and fingers are per device."]
    groups = {}
    for device in transistors:
        groups.setdefault(device.group, []).append(device)
    for group, devices in groups.items():
        model, finger_w, length, fingers = devices[0].sizes
        lines += ["", f"[{group}]"]
        if group == PAIR_GROUP:
            lines.append(f"# Drawn as the {PAIR_CELL} cell")
        lines += [f'devices = "{" ".join(device.name for device in devices)}"', f'device = "{model}"',
                  f"finger_w = {number(finger_w)}", f"l = {number(length)}", f"fingers = {fingers}"]
    for passive in passives:
        lines += ["", f"[{passive.name.lower()}]", f'model = "{passive.model}"', f"w = {number(passive.width)}",
                  f"l = {number(passive.length)}", f"mult = {passive.mult}"]
    return lines


def write(sizing_path, netlist_path=NETLIST, sizes_path=CELL_SIZES, cells_path=DRAWN_CELLS):
    """Write the sized core as subcircuits of kit devices, one for each drawn cell, and their sizes

    Nothing is written unless the sizing passes every check. Both files name the command that
    reproduces them, so a rebuild into another folder equals the committed files.
    """
    transistors, passives = read_sizing(sizing_path)
    check_pair(transistors, sizing_path, cells_path)
    command = f"padim netlist {sizing_path}"

    written = []
    for path, lines in ((netlist_path, netlist_lines(transistors, passives, command, sizing_path)),
                        (sizes_path, sizes_lines(transistors, passives, command, sizing_path))):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written
