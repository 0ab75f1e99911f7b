"""Amplifier loop bench against a second reading, hand checks, Cf, the replicas and the cell"""

import math
import re

import numpy as np
import pytest

from ngspice import AMPLIFIER_CELLS as CELLS
from ngspice import CORE_CELLS, NETLIST, ROOT, SpiceError, bench_deck, run_deck
from padim import verify

CELL = NETLIST / "chopper_ia.spice"
BENCH = ROOT / "benches" / "ia_loop.sp"
CORE_AC = ROOT / "benches" / "core_ac.sp"
ARRAY = ROOT / "benches" / "array.sp"
MODES = ("cm", "dm")
CORES = (1, 2)
TRACES = ["v(fb1)", "v(inv1)", "v(fb2)", "v(inv2)", "v(outp)", "v(celloutp)", "v(celloutn)"]

# Low end of the AC runs and the inductance of each loop break
LOW_HZ = 0.01
BREAK_H = 1e9

# Block of the bench that copies the cell, and the bench's name for the cell's VSS
PARTS_LABEL = "* Amplifier from its parts"
GROUND = "0"


class InstanceError(ValueError):
    pass


# Decks

def bench_copy(folder, text, name="ia_loop.sp"):
    path = folder / name
    path.write_text(text)
    return path


def without(text, *starts):
    """The text less the lines that begin with each of starts, each of which must be there"""
    lines = text.splitlines()
    for start in starts:
        assert sum(line.startswith(start) for line in lines) >= 1, start
        lines = [line for line in lines if not line.startswith(start)]
    return "\n".join(lines) + "\n"


def run_bench(folder, bench_text=None, cells=CELLS, name="ia_loop"):
    """Run the bench with both AC runs written to folder as loop_cm.raw and loop_dm.raw"""
    text = BENCH.read_text() if bench_text is None else bench_text
    path = bench_copy(folder, text)
    deck = bench_deck(path, cells)
    step = "  ac dec 40 0.01 1g"
    assert deck.count(step) == 1
    deck = deck.replace(step, f"{step}\n  write {folder}/loop_{{$mode}}.raw {' '.join(TRACES)}")
    return run_deck(deck, name)


def read_mode(folder, mode):
    return verify.read_trace(folder / f"loop_{mode}.raw", TRACES)


def core_ac_gain(load_ohm=None):
    """DC loop gain of core_ac (V/V), with rload at load_ohm or with no rload at all"""
    deck = bench_deck(CORE_AC, CORE_CELLS)

    # Solve at the default gmin, as ia_loop does, since core_ac's 1e-11 lowers the gain slightly
    options = ".options klu gmin=1e-11"
    assert deck.count(options) == 1
    deck = deck.replace(options, "")
    if load_ohm is None:
        line = "rload out half {rload}"
        assert deck.count(line) == 1, line
        deck = deck.replace(line, "")
    else:
        line = ".param cload=3p rload=500k"
        assert deck.count(line) == 1
        deck = deck.replace(line, f".param cload=3p rload={load_ohm:.6g}")
    return 10 ** (run_deck(deck, "core_ac")["dc_gain_db"][0] / 20)


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ia_loop_tt")
    return run_bench(folder), folder


@pytest.fixture(scope="module")
def array():
    return run_deck(bench_deck(ARRAY, [NETLIST / "feedback_array.spice"]), "array")


@pytest.fixture(scope="module")
def without_cf(tmp_path_factory):
    """The bench and the cell with both Cf removed"""
    folder = tmp_path_factory.mktemp("ia_loop_no_cf")
    cell = bench_copy(folder, without(CELL.read_text(), "XCF1 ", "XCF2 "), "chopper_ia.spice")
    cells = [path for path in CELLS if path.stem != "chopper_ia"] + [cell]
    return run_bench(folder, without(BENCH.read_text(), "XCF1 ", "XCF2 "), cells, "ia_loop_no_cf"), folder, cells


# Second reading of the same AC runs

@pytest.mark.parametrize("mode", MODES)
def test_figures_against_loop_figures(tt_run, mode):
    printed, folder = tt_run
    frequency, traces = read_mode(folder, mode)
    for core in CORES:
        loop = -traces[f"v(fb{core})"] / traces[f"v(inv{core})"]
        figures = verify.loop_figures(frequency, loop)
        index = core - 1
        dc_db = 20 * math.log10(figures["dc_gain"])
        print(f"  {mode}, A{core}: DC {printed[f'dc_{mode}_db'][index]:.3f} dB printed, {dc_db:.3f} dB read again; "
              f"phase margin {printed[f'pm_{mode}_deg'][index]:.3f} and {figures['pm_deg']:.3f} deg; unity "
              f"{printed[f'unity_{mode}_khz'][index]:.3f} and {figures['unity_hz'] / 1e3:.3f} kHz; gain margin "
              f"{printed[f'gm_{mode}_db'][index]:.3f} and {figures['gain_margin_db']:.3f} dB")
        assert printed[f"dc_{mode}_db"][index] == pytest.approx(dc_db, abs=0.01)
        assert printed[f"pm_{mode}_deg"][index] == pytest.approx(figures["pm_deg"], abs=0.1)
        assert printed[f"unity_{mode}_khz"][index] == pytest.approx(figures["unity_hz"] / 1e3, rel=0.005)
        assert printed[f"gm_{mode}_db"][index] == pytest.approx(figures["gain_margin_db"], abs=0.05)


def test_both_cores_alike(tt_run):
    printed, _ = tt_run
    for name in ("pm_cm_deg", "pm_dm_deg", "gm_cm_db", "gm_dm_db", "unity_cm_khz", "unity_dm_khz"):
        print(f"  {name}: A1 {printed[name][0]:.4f}, A2 {printed[name][1]:.4f}")
        assert len(printed[name]) == 2
        assert printed[name][0] == pytest.approx(printed[name][1], rel=1e-3)


# Loop gain at low frequency by hand

def test_dm_loop_gain_by_hand(tt_run, array):
    """Each core drives R2 + Rg/2 to the virtual ground at the middle of Rg, and FB1 takes Rg/(2 R2 + Rg) of it"""
    printed, _ = tt_run
    r2, rg = array["r2_kohm"][0] * 1e3, array["rg_kohm"][0] * 1e3
    factor = rg / (2 * r2 + rg)
    gain = core_ac_gain(r2 + rg / 2)
    expected = gain * factor
    for index, core in enumerate(CORES):
        measured = 10 ** (printed["dc_dm_db"][index] / 20)
        print(f"  A{core}: DM loop gain at {LOW_HZ:g} Hz {measured:.1f}; core_ac with {(r2 + rg / 2) / 1e3:.1f} kOhm "
              f"gives {gain:.0f}, times Rg/(2 R2 + Rg) = 1/{1 / factor:.2f} is {expected:.1f} "
              f"({(measured / expected - 1) * 100:+.2f} %)")
        assert measured == pytest.approx(expected, rel=0.03)


def test_cm_loop_gain_by_hand(tt_run, array):
    """No current flows in Rg, so each core follows through R2 into its input and the break's 1 GH"""
    printed, _ = tt_run
    r2 = array["r2_kohm"][0] * 1e3
    inductor = complex(0, 2 * math.pi * LOW_HZ * BREAK_H)
    factor = abs(inductor / (r2 + inductor))
    gain = core_ac_gain()
    expected = gain * factor
    for index, core in enumerate(CORES):
        measured = 10 ** (printed["dc_cm_db"][index] / 20)
        print(f"  A{core}: CM loop gain at {LOW_HZ:g} Hz {measured:.4g}; core_ac without rload gives {gain:.4g}, "
              f"times R_in/(R_in + R2) = {factor:.5f} is {expected:.4g} ({(measured / expected - 1) * 100:+.2f} %)")
        assert measured == pytest.approx(expected, rel=0.03)


# The closed cell against the parts' loop gain

def test_cell_against_parts(tt_run, array):
    """The closed DM response of xdut equals T / (beta (1 + T)) of the parts, beta = v(fb1) / v(outp)"""
    printed, folder = tt_run
    frequency, traces = read_mode(folder, "dm")
    loop = -traces["v(fb1)"] / traces["v(inv1)"]
    beta = traces["v(fb1)"] / traces["v(outp)"]
    predicted = loop / (beta * (1 + loop))
    cell = (traces["v(celloutp)"] - traces["v(celloutn)"]) / 2
    band = frequency <= 1e6
    gain_error = np.max(np.abs(20 * np.log10(np.abs(cell[band]) / np.abs(predicted[band]))))
    phase_error = np.max(np.abs(np.degrees(np.angle(cell[band] / predicted[band]))))
    low = abs(np.interp(1.0, frequency, np.abs(predicted)))
    ideal = 1 + array["ratio"][0]
    print(f"  closed DM gain at 1 Hz: cell {printed['cell_gain_dm'][0]:.4f}, parts {low:.4f}, ideal {ideal:.2f}; "
          f"up to 1 MHz the cell differs from the parts by at most {gain_error:.4f} dB and {phase_error:.3f} deg")
    assert printed["cell_gain_dm"][0] == pytest.approx(low, rel=2e-4)
    assert gain_error < 0.02 and phase_error < 0.5


# Cf and the replica

def test_cm_margin_without_cf(tt_run, without_cf):
    printed, _ = tt_run
    bare, _, _ = without_cf
    for index, core in enumerate(CORES):
        print(f"  A{core}: CM phase margin {printed['pm_cm_deg'][index]:.2f} deg with Cf, {bare['pm_cm_deg'][index]:.2f} "
              f"without; unity {printed['unity_cm_khz'][index]:.0f} and {bare['unity_cm_khz'][index]:.0f} kHz; DM "
              f"margin {printed['pm_dm_deg'][index]:.2f} and {bare['pm_dm_deg'][index]:.2f} deg")
        assert bare["pm_cm_deg"][index] < 52 <= printed["pm_cm_deg"][index]
        assert printed["pm_cm_deg"][index] - bare["pm_cm_deg"][index] > 30


def fb1_capacitance(folder, r2, at=100e3):
    """Capacitance at FB1 from the CM divider without Cf, v(outp) / v(fb1) = 1 + j w R2 C"""
    frequency, traces = read_mode(folder, "cm")
    ratio = traces["v(outp)"] / traces["v(fb1)"]
    index = int(np.argmin(np.abs(frequency - at)))
    return (ratio[index] - 1).imag / (2 * math.pi * frequency[index] * r2)


def test_replica_load(tmp_path, tt_run, array, without_cf):
    """The replica's INN is most of the capacitance at FB1, and the CM loop moves without it"""
    printed, _ = tt_run
    _, bare_folder, bare_cells = without_cf
    r2 = array["r2_kohm"][0] * 1e3
    no_replica = without(BENCH.read_text(), "xreplica1 ", "xreplica2 ", "XMRR1 ", "XMRR2 ")
    alone = run_bench(tmp_path, no_replica, name="ia_loop_no_replica")
    no_cf_folder = tmp_path / "no_cf"
    no_cf_folder.mkdir()
    run_bench(no_cf_folder, without(no_replica, "XCF1 ", "XCF2 "), bare_cells, "ia_loop_no_cf_no_replica")
    with_replica = fb1_capacitance(bare_folder, r2)
    without_replica = fb1_capacitance(no_cf_folder, r2)
    pole = 1 / (2 * math.pi * r2 * with_replica)
    print(f"  FB1 carries {with_replica * 1e12:.3f} pF with the replica and {without_replica * 1e12:.3f} pF without; "
          f"R2 = {r2 / 1e3:.1f} kOhm puts the CM pole at {pole / 1e3:.0f} kHz without Cf")
    print(f"  CM with Cf: phase margin {printed['pm_cm_deg'][0]:.2f} deg with the replica, {alone['pm_cm_deg'][0]:.2f} "
          f"without; unity {printed['unity_cm_khz'][0]:.0f} and {alone['unity_cm_khz'][0]:.0f} kHz; gain margin "
          f"{printed['gm_cm_db'][0]:.2f} and {alone['gm_cm_db'][0]:.2f} dB")
    assert with_replica > 2 * without_replica
    assert alone["unity_cm_khz"][0] > 1.2 * printed["unity_cm_khz"][0]


# The bench's copy of the cell

def element_lines(lines):
    """Element lines with continuations joined, less comments and dot lines"""
    joined = []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith(("*", ".")):
            joined.append(line.strip())
    return joined


def parse_element(line, rename=lambda node: node):
    words = line.lower().split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise InstanceError(f"cannot read the element {line!r}")
    parameters = tuple(sorted(word for word in words if "=" in word))
    return plain[0], (tuple(rename(node) for node in plain[1:-1]), plain[-1], parameters)


def cell_instances(text, cell="chopper_ia"):
    """The instances of one subcircuit, with its nets in lower case and VSS as the bench's ground"""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\b", line.strip())]
    if len(starts) != 1:
        raise InstanceError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    ends = [index for index in range(starts[0], len(lines)) if re.match(r"(?i)\.ends\b", lines[index].strip())]
    if not ends:
        raise InstanceError(f"the definition of {cell} has no .ends")
    found = {}
    for line in element_lines(lines[starts[0] + 1:ends[0]]):
        name, instance = parse_element(line, lambda node: GROUND if node == "vss" else node)
        found[name] = instance
    if not found:
        raise InstanceError(f"{cell} holds no instances")
    return found


def bench_instances(text):
    """The instances of the bench's copy of the cell, each opened input closed again to its FB node"""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == PARTS_LABEL]
    if len(starts) != 1:
        raise InstanceError(f"the bench holds {len(starts)} blocks labelled {PARTS_LABEL!r}, not one")
    block = []
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            break
        block.append(line)

    # Close each break: an inductor from an FB node to an opened input
    closed = {}
    for line in element_lines(lines):
        words = line.lower().split()
        if words[0].startswith("lbreak"):
            if len(words) < 4:
                raise InstanceError(f"cannot read the break {line!r}")
            closed[words[2]] = words[1]
    found = {}
    for line in element_lines(block):
        name, instance = parse_element(line, lambda node: closed.get(node, node))
        found[name] = instance
    if not found:
        raise InstanceError("the bench's copy of the cell holds no instances")
    return found


def instance_differences(bench_text, cell_text):
    """Every way in which the bench's copy differs from the cell, as plain sentences"""
    bench, cell = bench_instances(bench_text), cell_instances(cell_text)
    differences = [f"{name} is in the cell but not in the bench" for name in cell if name not in bench]
    differences += [f"{name} is in the bench's copy but not in the cell" for name in bench if name not in cell]
    for name in cell.keys() & bench.keys():
        for part, (ours, theirs) in zip(("nodes", "cell", "parameters"), zip(bench[name], cell[name])):
            if ours != theirs:
                differences.append(f"{name}: {part} {' '.join(ours) if isinstance(ours, tuple) else ours} in the "
                                   f"bench, {' '.join(theirs) if isinstance(theirs, tuple) else theirs} in the cell")
    return sorted(differences)


def test_bench_copies_the_cell():
    bench, cell = BENCH.read_text(), CELL.read_text()
    differences = instance_differences(bench, cell)
    print(f"  {len(cell_instances(cell))} instances of chopper_ia against the bench's copy: "
          f"{'; '.join(differences) or 'equal'}")
    assert differences == []


CELL_DRIFT = {
    "Cf on another node": ("XCF1 OUTP FB1 ", "XCF1 OUTP FB2 ", "xcf1: nodes"),
    "mirror device resized": ("XMR3 IBIAS1 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 ",
                              "XMR3 IBIAS1 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 ", "xmr3: parameters"),
    "core on another cell": ("xa2 INN FB2 OUTN IBIAS2 PH1 PH2 PM1 PM2 RRL_EN VDD VSS core",
                             "xa2 INN FB2 OUTN IBIAS2 PH1 PH2 PM1 PM2 RRL_EN VDD VSS core_opamp", "xa2: cell"),
    "instance only in the cell": (".ends", "XCF3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1 m=1\n.ends",
                                  "xcf3 is in the cell but not in the bench"),
    "instance only in the bench": ("XCF2 OUTN FB2 ", "*XCF2 OUTN FB2 ", "xcf2 is in the bench's copy but not in the cell"),
}

BENCH_DRIFT = {
    "opened input on the wrong FB node": ("xa1 inp inv1 ", "xa1 inp inv2 ", "xa1: nodes"),
    "break closed to the wrong node": ("lbreak1 fb1 inv1 ", "lbreak1 fb2 inv1 ", "xa1: nodes"),
    "break missing": ("lbreak2 fb2 inv2 1g", "rbreak2 fb2 inv2 1g", "xa2: nodes"),
}


@pytest.mark.parametrize("case", CELL_DRIFT)
def test_instance_check_finds_cell_drift(case):
    old, new, says = CELL_DRIFT[case]
    cell = CELL.read_text()
    assert cell.count(old) == 1, old
    differences = instance_differences(BENCH.read_text(), cell.replace(old, new))
    print(f"  {case}: {'; '.join(differences)}")
    assert any(says in difference for difference in differences)


@pytest.mark.parametrize("case", BENCH_DRIFT)
def test_instance_check_finds_bench_drift(case):
    old, new, says = BENCH_DRIFT[case]
    bench = BENCH.read_text()
    assert bench.count(old) == 1, old
    differences = instance_differences(bench.replace(old, new), CELL.read_text())
    print(f"  {case}: {'; '.join(differences)}")
    assert any(says in difference for difference in differences)


@pytest.mark.parametrize("case", ["no subcircuit", "two subcircuits", "no .ends", "no parts block", "garbled element"])
def test_instance_check_refuses_garbled_input(case):
    bench, cell = BENCH.read_text(), CELL.read_text()
    if case == "no subcircuit":
        cell = cell.replace(".subckt chopper_ia", ".subckt other_ia")
    elif case == "two subcircuits":
        cell = cell + cell
    elif case == "no .ends":
        cell = cell.replace(".ends", "")
    elif case == "no parts block":
        bench = bench.replace(PARTS_LABEL, "* Parts")
    else:
        cell = cell.replace("XCF1 OUTP FB1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 mult=2 m=2", "XCF1 OUTP")
    with pytest.raises(InstanceError) as caught:
        instance_differences(bench, cell)
    print(f"  {case}: InstanceError: {caught.value}")


# A missing cell

@pytest.mark.parametrize("missing", [cell.stem for cell in CELLS])
def test_missing_cell_fails(tmp_path, missing):
    cells = [cell for cell in CELLS if cell.stem != missing]
    with pytest.raises(SpiceError) as caught:
        run_bench(tmp_path, cells=cells, name=f"ia_loop_no_{missing}")
    print(f"  without {missing}: SpiceError: {caught.value}")
