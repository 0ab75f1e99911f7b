"""padim netlist: the sized core as kit devices in its drawn cells, and its cell sizes"""

import dataclasses
import re
import subprocess
import tomllib

import pytest

from helpers import refused
from ngspice import ROOT, models, run_deck
from padim import netlist
from padim.netlist import NetlistError

CASE = ROOT / "tests" / "cases" / "core_sizing_passives.toml"
CLASSAB = ROOT / "sizing" / "classab.toml"
DRAWN = ROOT / "sizing" / "provisional.toml"
PAIR_NETLIST = ROOT / "netlist" / "input_pair.spice"
SIZES_READER = ROOT / "layout" / "sizes.tcl"

# Subcircuits of the netlist, subcells first, with their ports as the layouts label them
SUBCIRCUITS = {
    "opamp_p": ["FA", "FB", "A", "B", "OUT", "PB", "VBP", "VBN", "VDD"],
    "opamp_n": ["TAIL", "IBIAS", "A", "B", "MG", "SG", "OUT", "PB", "VBN", "VBP", "VSS"],
    "compensation": ["SG", "OUT", "VSS"],
    "core_opamp": ["INP", "INN", "OUT", "IBIAS", "A", "B", "MG", "SG", "FA", "FB", "VDD", "VSS"],
}
CELL_INSTANCES = {"xp": "opamp_p", "xn": "opamp_n", "xcomp": "compensation"}

# Unity-gain bench at tt, as the sizing's predictions assume it
SUPPLY = 1.2            # V
IBIAS = 1e-6            # A, sourced from VDD into IBIAS
COMMON_MODE = 0.6       # V
RLOAD = 500e3           # Ohm from OUT to the common mode
SUPPLY_BAND = 0.05
OUT_BAND = 3e-3         # V


def sizing():
    return tomllib.loads(CASE.read_text())


def transistors():
    return {entry["name"]: entry for entry in sizing()["device"]}


def passives():
    return {entry["name"]: entry for entry in sizing()["passive"]}


def subcircuits(path):
    """Each subcircuit of a netlist in file order, as its ports and its instances by name, each
    instance as nodes, model and parameters"""
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            assert current is None, f"{words[1]} opens inside {current}"
            assert words[1] not in found, f"{words[1]} stands twice"
            current = words[1]
            found[current] = (words[2:], {})
        elif words[0].lower() == ".ends":
            assert current is not None, "an .ends without its .subckt"
            current = None
        else:
            assert current is not None, f"{line!r} stands outside a subcircuit"
            plain = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            instances = found[current][1]
            assert plain[0] not in instances, f"{plain[0]} stands twice in {current}"
            instances[plain[0]] = (plain[1:-1], plain[-1], parameters)
    assert current is None, f"{current} has no .ends"
    return found


def devices_by_cell(path):
    """Every device of the drawn cells, with the cell that holds it"""
    found = {}
    for cell, (_, instances) in subcircuits(path).items():
        if cell != "core_opamp":
            for name, instance in instances.items():
                found.setdefault(name, []).append((cell, instance))
    return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    paths = netlist.write(CASE, folder / "core_opamp.spice", folder / "core_cells.toml", DRAWN)
    for path in paths:
        print(f"  wrote {path}")
    return paths


# Netlist against the sizing

def test_header_names_the_command(written):
    for path in written:
        head = path.read_text().splitlines()[:2]
        print(f"  {path.name}: {head[1]}")
        assert f"`padim netlist {CASE}`" in head[1]
        assert "do not edit" in head[1]
    assert not any(line.lower().startswith((".include", ".lib")) for line in written[0].read_text().splitlines())


def test_every_device_with_its_sizes_and_nothing_else(written):
    found = {name: cells[0][1] for name, cells in devices_by_cell(written[0]).items()}
    devices = transistors()
    print(f"  {len(found)} instances for {len(devices)} transistors and {len(passives())} passives")

    # Transistors outside the pair, one instance each
    expected = {f"X{name}" for name, entry in devices.items() if entry["group"] != "pair"}
    expected |= {f"X{name}" for name in passives()}
    assert set(found) == expected
    for name, entry in devices.items():
        if entry["group"] == "pair":
            continue
        nodes, model, parameters = found[f"X{name}"]
        gate = {"M6A": "MG", "M6B": "MG", "M7": "SG"}.get(name, entry["gate"])
        assert nodes == [entry["drain"], gate, entry["source"], entry["bulk"]], name
        assert model == entry["model"], name
        assert float(parameters["W"]) == entry["finger_w"], name
        assert float(parameters["L"]) == entry["l"], name
        assert parameters["nf"] == "1", name
        assert int(parameters["mult"]) == int(parameters["m"]) == entry["fingers"] == entry["mult"], name

    # Passives, the resistor without W because its model fixes it
    for name, entry in passives().items():
        nodes, model, parameters = found[f"X{name}"]
        print(f"  X{name}: {' '.join(nodes)} {model} {parameters}")
        expected_nodes = ["SG" if node == "B" else node for node in entry["nodes"]] if name == "RZ" else entry["nodes"]
        assert nodes == expected_nodes and model == entry["model"], name
        assert float(parameters["L"]) == entry["l"], name
        assert int(parameters["mult"]) == int(parameters["m"]) == entry["mult"], name
        if "res_high_po_0p69" in model:
            assert "W" not in parameters
        else:
            assert float(parameters["W"]) == entry["w"], name


def test_cells_and_their_ports_as_written(written):
    found = subcircuits(written[0])
    for cell, (ports, instances) in found.items():
        print(f"  .subckt {cell} {' '.join(ports)}: {len(instances)} instances")
    assert list(found) == list(SUBCIRCUITS)
    assert {cell: ports for cell, (ports, _) in found.items()} == SUBCIRCUITS

    # Join each cell's ports to the op-amp's nets of the same names
    _, top = found["core_opamp"]
    assert set(top) == {"xpair", *CELL_INSTANCES}
    for instance, cell in CELL_INSTANCES.items():
        nodes, model, parameters = top[instance]
        assert model == cell and not parameters, instance
        assert nodes == SUBCIRCUITS[cell], instance


def test_every_device_in_exactly_one_cell(written):
    found = devices_by_cell(written[0])
    devices = transistors()
    expected = {f"X{name}" for name, entry in devices.items() if entry["group"] != "pair"}
    expected |= {f"X{name}" for name in passives()}
    assert set(found) == expected
    for name, cells in sorted(found.items()):
        assert len(cells) == 1, f"{name} stands in {' '.join(cell for cell, _ in cells)}"

    # Pfets in opamp_p, nfets but the pair in opamp_n, passives in compensation
    for name, [(cell, (_, model, _))] in sorted(found.items()):
        wanted = "compensation" if name[1:] in passives() else "opamp_p" if "pfet" in model else "opamp_n"
        assert cell == wanted, f"{name} ({model}) stands in {cell}, not {wanted}"
    print("  " + "; ".join(f"{cell}: {' '.join(name for name, cells in found.items() if cells[0][0] == cell)}"
                           for cell in CELL_INSTANCES.values()))

    # Check that XA, XB and CZ stay inside their cells
    cells = subcircuits(written[0])
    for cell, internal in (("opamp_n", {"XA", "XB"}), ("compensation", {"CZ"})):
        ports, instances = cells[cell]
        nets = {node for nodes, _, _ in instances.values() for node in nodes}
        assert internal <= nets and not internal & set(ports), cell


def test_pair_is_the_input_pair_cell(written):
    _, found = subcircuits(written[0])["core_opamp"]
    devices = transistors()
    first, second = devices["M1A"], devices["M1B"]
    nodes, cell, parameters = found["xpair"]
    print(f"  xpair {' '.join(nodes)} {cell}")
    assert cell == "input_pair" and not parameters
    assert nodes == [first["drain"], second["drain"], first["gate"], second["gate"], first["source"], first["bulk"]]

    # Match the cell's own devices to the sizing's pair
    ports, cell_devices = subcircuits(PAIR_NETLIST)["input_pair"]
    assert ports == ["D1", "D2", "G1", "G2", "TAIL", "VSS"]
    for instance, entry in zip(("XM1", "XM2"), (first, second)):
        _, model, sizes = cell_devices[instance]
        assert model == entry["model"]
        assert float(sizes["W"]) == entry["finger_w"] and float(sizes["L"]) == entry["l"]
        assert int(sizes["m"]) == entry["fingers"]


# Operating point in unity-gain feedback

def test_op_in_unity_gain_feedback(written):
    predicted = next(entry for entry in sizing()["prediction"] if entry["corner"] == "tt")["supply_ua"]
    deck = f"""core_opamp in unity-gain feedback at tt
{models("tt")}
.temp 27
.include {PAIR_NETLIST}
.include {written[0]}
vdd vdd 0 {SUPPLY:g}
ibias vdd ibias {IBIAS:g}
vinp inp 0 {COMMON_MODE:g}
x1 inp out out ibias a b a b fa fb vdd 0 core_opamp
rload out half {RLOAD:g}
vhalf half 0 {COMMON_MODE:g}
.control
set num_threads=1
op
let supply_ua = -i(vdd) * 1e6
let out_v = v(out)
echo "supply_ua = $&supply_ua"
echo "out_v = $&out_v"
.endc
.end
"""
    figures = run_deck(deck, "core_opamp_op")
    supply, out = figures["supply_ua"][0], figures["out_v"][0]
    print(f"  supply {supply:.4f} uA, predicted {predicted:.4g} uA ({(supply / predicted - 1) * 100:+.2f} %)")
    print(f"  OUT {out:.6f} V, {(out - COMMON_MODE) * 1e3:+.3f} mV from {COMMON_MODE:g} V")
    assert supply == pytest.approx(predicted, rel=SUPPLY_BAND)
    assert out == pytest.approx(COMMON_MODE, abs=OUT_BAND)


# Cell sizes against the sizing

def expected_sections():
    sections = {}
    for entry in sizing()["device"]:
        section = sections.setdefault(entry["group"], {"devices": [], "device": entry["model"],
                                                       "finger_w": entry["finger_w"], "l": entry["l"],
                                                       "fingers": entry["fingers"]})
        section["devices"].append(entry["name"])
    for section in sections.values():
        section["devices"] = " ".join(section["devices"])
    for name, entry in passives().items():
        sections[name.lower()] = {key: entry[key] for key in ("model", "w", "l", "mult")}
    return sections


def test_sizes_read_back_equal_the_sizing(written):
    read = tomllib.loads(written[1].read_text())
    expected = expected_sections()
    print(f"  {len(read)} sections: {' '.join(read)}")
    assert read == expected


def test_sizes_read_back_through_the_layout_reader(written):
    expected = expected_sections()
    script = f"""source {SIZES_READER}
foreach section {{{' '.join(expected)}}} {{
    dict for {{key value}} [sizes::load {written[1]} $section] {{
        puts "$section $key=$value"
    }}
}}
"""
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    read = {}
    for line in result.stdout.splitlines():
        section, pair = line.split(" ", 1)
        key, value = pair.split("=", 1)
        read.setdefault(section, {})[key] = value
    print(f"  layout/sizes.tcl read {sum(len(values) for values in read.values())} values in {len(read)} sections")
    assert set(read) == set(expected)
    for section, values in expected.items():
        assert set(read[section]) == set(values), section
        for key, value in values.items():
            if isinstance(value, str):
                assert read[section][key] == value, (section, key)
            else:
                assert float(read[section][key]) == value, (section, key)


def test_write_twice_gives_identical_files(written, tmp_path):
    again = netlist.write(CASE, tmp_path / "core_opamp.spice", tmp_path / "core_cells.toml", DRAWN)
    third = netlist.write(CASE, tmp_path / "core_opamp.spice", tmp_path / "core_cells.toml", DRAWN)
    for first, second, last in zip(written, again, third):
        print(f"  {first.name}: {len(first.read_bytes())} bytes, equal in three writes")
        assert first.read_bytes() == second.read_bytes() == last.read_bytes()


# Refusals

M3A = 'drain = "FA"\ngate = "PB"\nsource = "VDD"\nbulk = "VDD"\nfinger_w = 5\nl = 7.99\n'
M3B = 'drain = "FB"\ngate = "PB"\nsource = "VDD"\nbulk = "VDD"\nfinger_w = 5\nl = 7.99\n'
PAIR = "finger_w = 5\nl = 1\nfingers = 48\nmult = 48\n"
MB5 = 'name = "MB5"\ngroup = "vbn"\nmodel = "sky130_fd_pr__nfet_01v8_lvt"\ndrain = "VBN"\ngate = "VBN"\n' \
      'source = "VSS"\nbulk = "VSS"\nfinger_w = 1\nl = 8\nfingers = 1\nmult = 1\n'
RZ_TABLE = CASE.read_text()[CASE.read_text().index('[[passive]]\nname = "RZ"'):]

EDITS = [
    # name, text replaced, its replacement, times it stands, words of the message
    ("no_topology", 'topology = "folded_cascode"\n', "", 1, ["[design] lacks topology"]),
    ("nokit_transistor", "nfet_01v8_lvt", "nokit", 12, ["sky130_fd_pr__nokit", "kit has no device"]),
    ("nokit_passive", "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__nokit", 1, ["passive CC", "sky130_fd_pr__nokit"]),
    ("pair_longer", PAIR, PAIR.replace("l = 1\n", "l = 1.005\n"), 2, ["M1A", "input_pair", "1.005 um", str(DRAWN)]),
    ("pair_fewer", PAIR, PAIR.replace("48", "47"), 2, ["M1A", "input_pair", "x 47", str(DRAWN)]),
    ("no_device_key", M3A, M3A.replace("l = 7.99\n", ""), 1, ["device M3A lacks l"]),
    ("no_passive_key", "l = 70.5\n", "", 1, ["passive RZ lacks l"]),
    ("no_passive", RZ_TABLE, "", 1, ["has the passives CC", "CC, RZ"]),
    ("no_passives", "[[passive]]\n", "[[other]]\n", 2, ["no [[passive]] tables"]),
    ("mult_not_fingers", "fingers = 7\nmult = 7\n", "fingers = 7\nmult = 6\n", 1, ["M7", "mult = 6"]),
    ("no_fingers", MB5, MB5.replace("fingers = 1\nmult = 1", "fingers = 0\nmult = 0"), 1,
     ["MB5", "fingers", "at least 1, not 0"]),
    ("half_fingers", "fingers = 7\nmult = 7\n", "fingers = 7.5\nmult = 7.5\n", 1, ["M7", "fingers", "7.5"]),
    ("no_finger_width", MB5, MB5.replace("finger_w = 1", "finger_w = 0"), 1, ["MB5", "finger_w", "above 0"]),
    ("first_of_group_differs", M3A, M3A.replace("7.99", "8"), 1, ["M3B", "group top", "8 um", "7.99 um"]),
    ("second_of_group_differs", M3B, M3B.replace("7.99", "8"), 1, ["M3B", "group top", "8 um", "7.99 um"]),
    ("device_rewired", 'drain = "OUT"\ngate = "B"', 'drain = "OUT"\ngate = "A"', 1, ["M7", "OUT A VSS VSS", "OUT B VSS VSS"]),
    ("unknown_device", 'name = "M8"', 'name = "M9"', 1, ["no device M9"]),
    ("twice", 'name = "M8"', 'name = "M7"', 1, ["M7 stands twice"]),
    ("resistor_wider", "w = 0.69\n", "w = 0.7\n", 1, ["passive RZ", "w = 0.7 um", "0.69 um wide"]),
    ("capacitor_moved", 'nodes = ["CZ", "OUT"]', 'nodes = ["B", "OUT"]', 1, ["passive CC", "B OUT", "CZ OUT"]),
    ("resistor_nodes", 'nodes = ["B", "CZ", "VSS"]', 'nodes = ["B", "CZ"]', 1, ["passive RZ", "list of 3 nodes"]),
    ("garbled", '[[passive]]\nname = "CC"', '[[passive]\nname = "CC"', 1, ["cannot read sizing file"]),
]


def edited(folder, old, new, count):
    text = CASE.read_text()
    assert text.count(old) == count, f"{old!r} stands {text.count(old)} times in {CASE.name}, not {count}"
    path = folder / "sizing.toml"
    path.write_text(text.replace(old, new))
    return path


def refused_write(folder, sizing_path, words, cells_path=DRAWN):
    outputs = (folder / "out" / "core_opamp.spice", folder / "out" / "core_cells.toml")
    message = refused(NetlistError, lambda: netlist.write(sizing_path, *outputs, cells_path), *words)
    assert not any(path.exists() for path in outputs), "a refused sizing wrote a file"
    return message


@pytest.mark.parametrize("name,old,new,count,words", EDITS, ids=[edit[0] for edit in EDITS])
def test_refused_sizing(tmp_path, name, old, new, count, words):
    path = edited(tmp_path, old, new, count)
    message = refused_write(tmp_path, path, words)
    assert str(path) in message


def test_refused_classab(tmp_path):
    refused_write(tmp_path, CLASSAB, [str(CLASSAB), "'classab'", "folded_cascode"])


def test_refused_missing_sizing(tmp_path):
    refused_write(tmp_path, tmp_path / "no_such_sizing.toml", ["no_such_sizing.toml", "does not exist"])


def test_refused_missing_cell_sizes(tmp_path):
    refused_write(tmp_path, CASE, ["no_such_cells.toml", "does not exist"], tmp_path / "no_such_cells.toml")


PORT_EDITS = [
    # name, cell, port left off or added, words of the message
    ("bias_left_off", "opamp_p", "-VBN", ["opamp_p", "net VBN", "XMB4", "not among its ports"]),
    ("tail_left_off", "opamp_n", "-TAIL", ["opamp_n", "net TAIL", "XMT", "not among its ports"]),
    ("output_left_off", "compensation", "-OUT", ["compensation", "net OUT", "XCC", "not among its ports"]),
    ("port_unused", "compensation", "+INP", ["compensation", "port INP", "connects none"]),
]


@pytest.mark.parametrize("name,cell,change,words", PORT_EDITS, ids=[edit[0] for edit in PORT_EDITS])
def test_refused_cell_ports(tmp_path, monkeypatch, name, cell, change, words):
    """A port list that leaves off a net used outside the cell, or names a net it does not use"""
    changed = []
    for entry in netlist.CELLS:
        if entry.name == cell:
            port = change[1:]
            ports = tuple(item for item in entry.ports if item != port) if change[0] == "-" else entry.ports + (port,)
            assert ports != entry.ports, change
            entry = dataclasses.replace(entry, ports=ports)
        changed.append(entry)
    monkeypatch.setattr(netlist, "CELLS", tuple(changed))
    refused_write(tmp_path, CASE, words)


CELL_EDITS = [
    # name, pattern of sizing/provisional.toml, its replacement, words of the message
    ("no_pair", r"\[input_pair\][^\[]*", "", ["no [input_pair]"]),
    ("no_pair_key", r"\nfingers = 48 ", "\n", ["[input_pair] lacks fingers"]),
    ("pair_pfet", r'device = "sky130_fd_pr__nfet_01v8_lvt"', 'device = "sky130_fd_pr__pfet_01v8_lvt"',
     ["M1A", "drawn at sky130_fd_pr__pfet_01v8_lvt"]),
    ("pair_narrower", r"\nfinger_w = 5.0 ", "\nfinger_w = 2.0 ", ["M1A", "drawn at sky130_fd_pr__nfet_01v8_lvt 2 um"]),
    ("garbled", r"\[input_pair\]", "[input_pair", ["cannot read cell sizes"]),
]


@pytest.mark.parametrize("name,pattern,replacement,words", CELL_EDITS, ids=[edit[0] for edit in CELL_EDITS])
def test_refused_cell_sizes(tmp_path, name, pattern, replacement, words):
    text, count = re.subn(pattern, replacement, DRAWN.read_text(), count=1)
    assert count == 1, f"{pattern!r} is not in {DRAWN.name}"
    cells = tmp_path / "cells.toml"
    cells.write_text(text)
    refused_write(tmp_path, CASE, [str(cells), *words], cells)
