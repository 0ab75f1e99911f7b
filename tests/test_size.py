"""Core op-amp sizing"""

import copy
import dataclasses
import math
import re
import time
import tomllib
from types import SimpleNamespace

import pytest

from helpers import core_first_cut_spec, refused
from ngspice import ROOT
from padim import kit, mismatch, passives, size
from padim import spec as specs
from padim.kit import KitError
from padim.size import SizingError
from padim.spec import Row, SpecError
from padim.sweep import table_name
from padim.table import STORED, TableCache, TableError, open_table
from padim.topology import folded_cascode as model

SPEC = core_first_cut_spec()
SIZING = ROOT / "sizing" / "core.toml"
PELGROM = ROOT / "sizing" / "pelgrom.toml"
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
WIDTHS = (1.0, 5.0)
HAND_CORNERS = ("tt", "ss_hot")
CHARGE = 1.602176634e-19


def quiet(line):
    pass


def device_row(name):
    return next(row for row in model.DEVICES if row[0] == name)


def with_start(spec, group, entry):
    """A copy of the spec with one group of [start] replaced"""
    start = copy.deepcopy(spec.start)
    start[group] = entry
    return dataclasses.replace(spec, start=start)


def edited_spec(folder, old, new):
    """The core spec with one passage replaced, written to a folder"""
    text = SPEC.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {SPEC}"
    path = folder / "core.toml"
    path.write_text(text.replace(old, new))
    return path


# Sizing of the core spec, once for the module
@pytest.fixture(scope="module")
def run(table_folder):
    needed = [table_name(device, corner, width) for device in kit.DEVICES
              for corner in specs.CORNERS.values() for width in WIDTHS]
    missing = [name for name in needed if not (table_folder / name).is_file()]
    if missing:
        pytest.fail(f"{table_folder} lacks {', '.join(missing)}; run `make tables-ci`")

    start = time.monotonic()
    spec = specs.load(SPEC)
    tables = TableCache(table_folder)
    coefficients = size.Coefficients(PELGROM)
    design = model.first_cut(spec, tables, log=quiet)
    results = size.evaluate(model, design, spec, tables, coefficients)
    print(f"\n  first cut and {len(spec.corners)} corners in {time.monotonic() - start:.1f} s")
    return SimpleNamespace(spec=spec, tables=tables, coefficients=coefficients, design=design,
                           results=results)


def looked_up(run, corner, name, quantity):
    """One quantity of a device at the solved node voltages, by Table.lookup"""
    _, group, device, drain, gate, source, bulk = device_row(name)
    sizes = run.design.sizes[group]
    nodes = run.results[corner].nodes
    table = run.tables.get(device, specs.CORNERS[corner], sizes.finger_w)
    return table.lookup(quantity, L=sizes.length, VGS=nodes[gate] - nodes[source],
                        VDS=nodes[drain] - nodes[source], VSB=nodes[source] - nodes[bulk],
                        fingers=sizes.fingers)


# Hand checks at one corner

@pytest.mark.parametrize("corner", HAND_CORNERS)
def test_gbw_from_looked_up_gm1(run, corner):
    result = run.results[corner]
    assert result.failure is None, result.failure
    gm1 = looked_up(run, corner, "M1B", "GM")

    # Take Cc at the corner from the drawn plates and the measured MiM coefficients
    design = run.design
    cc = passives.capacitance(run.tables.passives(), corner, design.cc_plate, design.cc_plate, design.cc_mult)
    ideal = gm1 / (2 * math.pi * cc) / 1e6

    # Take the folding node's share and the second stage's A2 / (1 + A2) from direct lookups
    gm4, gmb4, gds4 = (looked_up(run, corner, "M4B", quantity) for quantity in ("GM", "GMB", "GDS"))
    gds1, gds3 = looked_up(run, corner, "M1B", "GDS"), looked_up(run, corner, "M3B", "GDS")
    share = (gm4 + gmb4 + gds4) / (gm4 + gmb4 + gds4 + gds3 + gds1)
    a2 = looked_up(run, corner, "M7", "GM") / (looked_up(run, corner, "M7", "GDS") + looked_up(run, corner, "M8", "GDS")
                                               + 1 / run.spec.rload)
    hand = ideal * share * a2 / (1 + a2)
    print(f"  {corner}: gm1 {gm1 * 1e6:.3f} uS, Cc {cc * 1e12:.4f} pF, gm1 / (2 pi Cc) {ideal:.5f} MHz, "
          f"share {share:.4f}, A2 {a2:.2f}: GBW {hand:.5f} MHz by hand, {result.figures['gbw_mhz']:.5f} MHz by the model")
    assert result.figures["gm1_us"] == pytest.approx(gm1 * 1e6, rel=1e-6)
    assert result.figures["gm1_cc_mhz"] == pytest.approx(ideal, rel=1e-6)
    assert result.figures["gbw_mhz"] == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("corner", HAND_CORNERS)
def test_dc_gain_from_looked_up_conductances(run, corner):
    result = run.results[corner]
    assert result.failure is None, result.failure

    # Small-signal values of the gain path
    values = {}
    for name in ("M1B", "M3B", "M4B", "M5B", "M6B", "M7", "M8"):
        values[name] = {quantity: looked_up(run, corner, name, quantity) for quantity in ("GM", "GMB", "GDS")}
        print(f"  {corner} {name:4}: gm {values[name]['GM'] * 1e6:8.3f} uS, gmb {values[name]['GMB'] * 1e6:8.3f} uS, "
              f"gds {values[name]['GDS'] * 1e9:8.3f} nS")
    gm1 = values["M1B"]["GM"]
    m3, m4, m5, m6, m7, m8 = (values[name] for name in ("M3B", "M4B", "M5B", "M6B", "M7", "M8"))

    # Cascode resistances and the two stages
    r_up = (1 + (m4["GM"] + m4["GMB"]) / m4["GDS"]) / (m3["GDS"] + values["M1B"]["GDS"]) + 1 / m4["GDS"]
    r_down = (1 + (m5["GM"] + m5["GMB"]) / m5["GDS"]) / m6["GDS"] + 1 / m5["GDS"]
    r_out1 = r_up * r_down / (r_up + r_down)

    # Take the share of the pair's current that the cascode passes at the folding node
    cascode = m4["GM"] + m4["GMB"] + m4["GDS"]
    share = cascode / (cascode + m3["GDS"] + values["M1B"]["GDS"])
    print(f"  {corner}: folding share {share:.4f} by hand, {result.figures['folding_share']:.4f} by the model")
    assert result.figures["folding_share"] == pytest.approx(share, rel=1e-6)
    a1_db = 20 * math.log10(gm1 * share * r_out1)
    a2_db = 20 * math.log10(m7["GM"] / (m7["GDS"] + m8["GDS"] + 1 / run.spec.rload))
    print(f"  {corner}: R_up {r_up / 1e6:.2f} MOhm, R_down {r_down / 1e6:.2f} MOhm; "
          f"A1 {a1_db:.3f} dB by hand, {result.figures['a1_db']:.3f} dB by the model; "
          f"A2 {a2_db:.3f} dB, {result.figures['a2_db']:.3f} dB; "
          f"A0 {a1_db + a2_db:.3f} dB, {result.figures['dc_gain_db']:.3f} dB")
    assert result.figures["r_up_mohm"] == pytest.approx(r_up / 1e6, rel=1e-3)
    assert result.figures["r_down_mohm"] == pytest.approx(r_down / 1e6, rel=1e-3)
    assert result.figures["a1_db"] == pytest.approx(a1_db, abs=0.05)
    assert result.figures["a2_db"] == pytest.approx(a2_db, abs=0.05)
    assert result.figures["dc_gain_db"] == pytest.approx(a1_db + a2_db, abs=0.05)


@pytest.mark.parametrize("corner", HAND_CORNERS)
def test_offset_terms_from_pelgrom(run, corner):
    result = run.results[corner]
    assert result.failure is None, result.failure
    temp = kit.corner(specs.CORNERS[corner]).temp
    gm1 = looked_up(run, corner, "M1B", "GM")
    squares = 0.0
    for group, name in (("pair", "M1B"), ("top", "M3B"), ("mirror", "M6B")):
        device = device_row(name)[2]
        a_vt, a_beta, rho = mismatch.coefficients(PELGROM, device, temp)
        gm = looked_up(run, corner, name, "GM")
        current = looked_up(run, corner, name, "ID")
        sizes = run.design.sizes[group]
        area = sizes.finger_w * sizes.fingers * sizes.length
        sigma = mismatch.vgs_sigma(a_vt, a_beta, rho, gm / current, area)

        # Refer a mirror main past the folding node's share, which its current does not pass
        referral = 1 / result.figures["folding_share"] if group == "mirror" else 1.0
        term = sigma * gm / gm1 * referral * 1e3
        squares += term ** 2
        model_term = result.terms[f"offset_{group}_mv"]
        print(f"  {corner} {group:6} {name}: A_VT {a_vt:.3f} mV um at {temp} C, gm/ID {gm / current:.2f}, "
              f"W L {area:g} um2, sigma(VGS) {sigma * 1e3:.4f} mV, gm/gm1 {gm / gm1:.4f}: "
              f"{term:.5f} mV by hand, {model_term:.5f} mV by the model")
        assert model_term == pytest.approx(term, rel=1e-6)
    total = math.sqrt(squares)
    print(f"  {corner} offset {total:.5f} mV by hand, {result.figures['offset_mv']:.5f} mV by the model")
    assert result.figures["offset_mv"] == pytest.approx(total, rel=1e-6)


@pytest.mark.parametrize("corner", HAND_CORNERS)
def test_pair_noise_from_noise_grid(run, corner):
    result = run.results[corner]
    assert result.failure is None, result.failure
    sizes = run.design.sizes["pair"]
    table = run.tables.get(NFET, specs.CORNERS[corner], sizes.finger_w)
    gm1 = looked_up(run, corner, "M1B", "GM")
    current = looked_up(run, corner, "M1B", "ID")
    gm_id = gm1 / current
    assert gm_id > 20, f"the pair sits at gm/ID {gm_id:.2f}, not in weak inversion"

    # Density per ampere on the noise grid, along the branch above the gm/ID peak
    grid = table.header["grid"]
    gates = [float(gate) for gate in grid["NOISE_VGS"]]
    curve = []
    for gate in gates:
        where = dict(L=sizes.length, VGS=gate, VDS=grid["NOISE_VDS"], VSB=0.0)
        curve.append((table.lookup("GM_ID", **where),
                      table.noise("STH", L=sizes.length, VGS=gate) / table.lookup("ID", **where)))
    peak = max(range(len(curve)), key=lambda index: curve[index][0])
    branch = curve[peak:]
    assert branch[-1][0] <= gm_id <= branch[0][0], f"gm/ID {gm_id:.2f} lies off the noise branch"
    index = next(index for index in range(len(branch) - 1) if branch[index + 1][0] <= gm_id)
    (high_gm_id, high_ratio), (low_gm_id, low_ratio) = branch[index], branch[index + 1]
    ratio = low_ratio + (high_ratio - low_ratio) * (gm_id - low_gm_id) / (high_gm_id - low_gm_id)
    density = ratio * current
    term = math.sqrt(2 * density) / gm1 * 1e9
    print(f"  {corner}: pair gm/ID {gm_id:.2f} between {low_gm_id:.2f} and {high_gm_id:.2f} of the noise grid, "
          f"STH/ID {ratio:.4g} A/Hz = {ratio / (2 * CHARGE):.3f} x 2q; "
          f"pair term {term:.4f} nV/rtHz by hand, {result.terms['noise_pair_nv']:.4f} by the model")
    assert result.terms["noise_pair_nv"] == pytest.approx(term, rel=1e-6)

    # Compare the model's own density with the shot noise of the pair
    biaser = model.Biaser(run.tables, specs.CORNERS[corner])
    used = model.thermal_current_noise(biaser, NFET, sizes, result.points["M1B"]) / result.points["M1B"]["ID"]
    print(f"  {corner}: the model uses {used / (2 * CHARGE):.3f} x 2q per ampere")
    assert 1.0 <= used / (2 * CHARGE) <= 2.2

    # Sum the three terms in power
    terms = [result.terms[f"noise_{group}_nv"] for group in model.NOISE_GROUPS]
    total = math.sqrt(sum(value ** 2 for value in terms))
    print(f"  {corner}: terms {', '.join(f'{value:.3f}' for value in terms)} nV/rtHz, root sum {total:.4f}, "
          f"noise_nv {result.figures['noise_nv']:.4f}")
    assert result.figures["noise_nv"] == pytest.approx(total, rel=1e-9)


@pytest.mark.parametrize("corner", HAND_CORNERS)
def test_supply_current_from_branches(run, corner):
    result = run.results[corner]
    assert result.failure is None, result.failure
    branches = {name: looked_up(run, corner, name, "ID") for name in ("M3A", "M3B", "M8", "MB3", "MB4", "MB7")}
    branches["IBIAS"] = run.spec.ibias
    hand = sum(branches.values()) * 1e6
    print(f"  {corner}: " + ", ".join(f"{name} {value * 1e6:.4f}" for name, value in branches.items())
          + f" uA; {hand:.4f} uA by hand, {result.figures['supply_ua']:.4f} uA by the model")
    assert result.figures["supply_ua"] == pytest.approx(hand, rel=1e-5)


@pytest.mark.parametrize("corner", HAND_CORNERS)
def test_saturation_slack(run, corner):
    result = run.results[corner]
    assert result.failure is None, result.failure
    nodes = result.nodes

    # Tail from its own VDSAT
    vdsat = looked_up(run, corner, "MT", "VDSAT")
    tail = (nodes["TAIL"] - abs(vdsat)) * 1e3
    print(f"  {corner} MT: VDS {nodes['TAIL']:.4f} V, VDSAT {abs(vdsat):.4f} V, slack {tail:.3f} mV by hand, "
          f"{result.figures['tail_slack_mv']:.3f} mV by the model")
    assert result.figures["tail_slack_mv"] == pytest.approx(tail, rel=1e-6)

    # Least slack over every device
    slacks = {}
    for name, group, device, drain, gate, source, bulk in model.DEVICES:
        slacks[name] = (abs(nodes[drain] - nodes[source]) - abs(looked_up(run, corner, name, "VDSAT"))) * 1e3
    least = min(slacks, key=slacks.get)
    print(f"  {corner}: " + ", ".join(f"{name} {value:.1f}" for name, value in slacks.items()) + " mV")
    print(f"  {corner}: least {least} {slacks[least]:.3f} mV by hand, {result.terms['slack_device']} "
          f"{result.figures['slack_mv']:.3f} mV by the model")
    assert result.terms["slack_device"] == least
    assert result.figures["slack_mv"] == pytest.approx(slacks[least], rel=1e-6)
    assert all(result.figures["slack_mv"] <= value + 1e-9 for value in slacks.values())


# Corner dependence

def test_nodes_move_between_corners(run):
    cold, hot = run.results["fs_cold"], run.results["ff_hot"]
    assert cold.failure is None and hot.failure is None
    for node in ("TAIL", "FA", "FB", "PB", "B"):
        print(f"  {node:4}: fs_cold {cold.nodes[node]:.4f} V, ff_hot {hot.nodes[node]:.4f} V, "
              f"difference {(cold.nodes[node] - hot.nodes[node]) * 1e3:+.1f} mV")
    assert abs(cold.nodes["TAIL"] - hot.nodes["TAIL"]) > 0.05
    assert abs(cold.nodes["FA"] - hot.nodes["FA"]) > 0.05


def test_device_bias_follows_nodes(run):
    for corner, result in run.results.items():
        assert result.failure is None, f"{corner}: {result.failure}"
        worst = 0.0
        for name, group, device, drain, gate, source, bulk in model.DEVICES:
            point = result.points[name]
            nodes = result.nodes
            assert point["VDS_BIAS"] == pytest.approx(abs(nodes[drain] - nodes[source]), abs=1e-12), name
            assert point["VGS_BIAS"] == pytest.approx(abs(nodes[gate] - nodes[source]), abs=1e-12), name
            assert point["VSB_BIAS"] == pytest.approx(abs(nodes[source] - nodes[bulk]), abs=1e-12), name
            worst = max(worst, abs(point["VDS_BIAS"] - abs(nodes[drain] - nodes[source])))
        print(f"  {corner:7}: |VDS| of M1B {result.points['M1B']['VDS_BIAS']:.4f} V, MT "
              f"{result.points['MT']['VDS_BIAS']:.4f} V, M3B {result.points['M3B']['VDS_BIAS']:.4f} V; "
              f"largest VDS difference from the nodes {worst:.1e} V")
    spread = [run.results[corner].points["MT"]["VDS_BIAS"] for corner in run.spec.corners]
    assert max(spread) - min(spread) > 0.05


# Worst corner and verdicts

@pytest.mark.parametrize("values", [{"tt": 1.5, "ss_hot": 1.2}, {"ss_hot": 1.2, "tt": 1.5}])
def test_worst_of_min_row_is_least(values):
    row = Row("gbw_mhz", minimum=1.0, unit="MHz")
    print(f"  {values}: worst {row.worst(values)}")
    assert row.worst(values) == "ss_hot"


@pytest.mark.parametrize("values", [{"tt": 14.0, "ff_hot": 14.6}, {"ff_hot": 14.6, "tt": 14.0}])
def test_worst_of_max_row_is_greatest(values):
    row = Row("supply_ua", maximum=16.0, unit="uA")
    print(f"  {values}: worst {row.worst(values)}")
    assert row.worst(values) == "ff_hot"


@pytest.mark.parametrize("row", [Row("gbw_mhz", minimum=1.0), Row("supply_ua", maximum=16.0)])
def test_corner_without_value_is_worst(row):
    for values in ({"tt": 0.5, "ss_hot": None, "ff_hot": 20.0}, {"ff_hot": 20.0, "tt": 0.5, "ss_hot": None}):
        print(f"  {row.figure} {row.limit}, {values}: worst {row.worst(values)}")
        assert row.worst(values) == "ss_hot"


def test_worst_of_row_with_min_and_max():
    row = Row("a2_db", minimum=20.0, maximum=40.0, unit="dB")
    for values, expected in (({"tt": 30.0, "ff_cold": 41.0}, "ff_cold"), ({"ff_cold": 41.0, "tt": 30.0}, "ff_cold"),
                             ({"tt": 30.0, "ss_hot": 19.0}, "ss_hot")):
        print(f"  {row.limit}, {values}: worst {row.worst(values)}, expected {expected}")
        assert row.worst(values) == expected


def test_corner_with_nan_is_worst():
    row = Row("gbw_mhz", minimum=1.0)
    for values in ({"ss_hot": math.nan, "tt": 1.5}, {"tt": 1.5, "ss_hot": math.nan}):
        print(f"  {values}: worst {row.worst(values)}")
        assert row.worst(values) == "ss_hot"


def test_judge_at_the_limits():
    low = Row("pm_deg_3p", minimum=60.0, unit="deg")
    high = Row("offset_mv", maximum=0.8, unit="mV")
    cases = [(low, 60.0 - 1e-9, False), (low, 60.0, True), (low, 60.0 + 1e-9, True),
             (high, 0.8 + 1e-12, False), (high, 0.8, True), (high, 0.8 - 1e-12, True),
             (low, None, False), (low, math.nan, False), (high, None, False), (high, math.nan, False),
             (high, -math.inf, False)]
    for row, value, expected in cases:
        verdict = row.judge(value)
        print(f"  {row.figure} {row.limit}: {value!r} is {'met' if verdict else 'a miss'}")
        assert verdict is expected


def limit_past_worst(spec, results, figure, step):
    """A spec copy whose row of a figure is moved by a relative step across its worst value"""
    row = next(row for row in spec.rows if row.figure == figure)
    values = {corner: result.figures[figure] for corner, result in results.items()}
    worst = row.worst(values)
    if row.minimum is not None:
        moved = dataclasses.replace(row, minimum=values[worst] * (1 + step))
    else:
        moved = dataclasses.replace(row, maximum=values[worst] * (1 - step))
    rows = [moved if other is row else other for other in spec.rows]
    return dataclasses.replace(spec, rows=rows), worst


@pytest.mark.parametrize("figure", ["gbw_mhz", "supply_ua"])
def test_printout_marks_miss(run, figure):
    for step, verdict in ((1e-6, "MISS"), (-1e-6, "ok")):
        spec, worst = limit_past_worst(run.spec, run.results, figure, step)
        judgements = size.judge(spec, run.results)
        judgement = next(judgement for judgement in judgements if judgement.row.figure == figure)
        lines = size.corner_table(spec, run.results[worst], judgements)
        line = next(line for line in lines if line.split()[:1] == [figure])
        summary = next(line for line in size.summary(judgements) if line.split()[:1] == [figure])
        print(f"  limit {judgement.row.limit}, worst {worst} at {judgement.values[worst]:.6g}:\n    {line}\n    {summary}")
        assert judgement.worst == worst
        assert judgement.passed is (verdict == "ok")
        assert line.split()[-2:] == [verdict, "worst"]
        assert summary.split()[1] == worst and summary.split()[-1] == verdict

        # Keep every other corner inside the moved limit
        for corner in run.spec.corners:
            if corner != worst:
                other = next(line for line in size.corner_table(spec, run.results[corner], judgements)
                             if line.split()[:1] == [figure])
                assert other.split()[-1] == "ok", other


# Refusals

def test_missing_spec_file(tmp_path):
    refused(SpecError, lambda: specs.load(tmp_path / "absent.toml"), "absent.toml", "does not exist")


def test_garbled_spec_file(tmp_path):
    path = tmp_path / "core.toml"
    path.write_text('[design]\ntopology = "folded_cascode\nsupply = 1.2\n')
    refused(SpecError, lambda: specs.load(path), "cannot read spec file", str(path))


def test_row_with_min_above_max(tmp_path):
    path = edited_spec(tmp_path, 'figure = "gbw_mhz"\nmin = 1\n', 'figure = "gbw_mhz"\nmin = 5\nmax = 1\n')
    refused(SpecError, lambda: specs.load(path), "gbw_mhz", "min 5 above max 1")


def test_sizing_corner_not_among_corners(tmp_path):
    path = edited_spec(tmp_path, 'corners = ["tt", "ss_cold"', 'corners = ["ss_cold"')
    refused(SpecError, lambda: specs.load(path), "sizing corner tt", "not among the corners")


def test_unknown_corner(tmp_path):
    path = edited_spec(tmp_path, '"sf_cold", "fs_cold"]', '"sf_cold", "fs_cold", "tt_hot"]')
    refused(SpecError, lambda: specs.load(path), "'tt_hot'", "ss_hot")


def test_figure_with_two_rows(tmp_path):
    path = edited_spec(tmp_path, "# First cut:", '[[row]]\nfigure = "dc_gain_db"\nmin = 80\n\n# First cut:')
    refused(SpecError, lambda: specs.load(path), "dc_gain_db", "more than one row")


def test_row_with_neither_min_nor_max(tmp_path):
    path = edited_spec(tmp_path, 'figure = "slack_mv"\nmin = 50\n', 'figure = "slack_mv"\n')
    refused(SpecError, lambda: specs.load(path), "slack_mv", "neither min nor max")


def test_unknown_keys(tmp_path):
    path = edited_spec(tmp_path, 'unit = "MHz"\n', 'unit = "MHz"\ntarget = 1.5\n')
    refused(SpecError, lambda: specs.load(path), "unknown keys target")
    path = edited_spec(tmp_path, "supply = 1.2 ", "vdd = 1.2\nsupply = 1.2 ")
    refused(SpecError, lambda: specs.load(path), "[design]", "unknown keys vdd")


def test_misspelt_row_table(tmp_path):
    path = edited_spec(tmp_path, "# First cut:", '[[rwo]]\nfigure = "gm1_us"\nmin = 70\n\n# First cut:')
    try:
        spec = specs.load(path)
    except SpecError as error:
        print(f"  SpecError: {error}")
        assert "rwo" in str(error)
    else:
        print(f"  loaded with rows {', '.join(row.figure for row in spec.rows)}")
        assert False, "the spec with [[rwo]] was loaded"


def test_kit_not_on_machine(tmp_path):
    path = edited_spec(tmp_path, 'kit = "sky130A"', 'kit = "nokit"')
    refused(KitError, lambda: specs.load(path), "'nokit'", "not on this machine")


def test_empty_table_folder(tmp_path):
    refused(TableError, lambda: TableCache(tmp_path).get(NFET, "tt27", 5.0),
            "nfet_01v8_lvt_tt27_w5.npz", "is missing", "no tables")
    spec = specs.load(SPEC)
    refused(TableError, lambda: model.first_cut(spec, TableCache(tmp_path), log=quiet),
            str(tmp_path), "_w5.npz", "is missing")


def test_start_group_with_fingers_and_gm_id(run, tmp_path):
    path = edited_spec(tmp_path, "fingers = 48 ", "gm_id = 20\nfingers = 48 ")
    spec = specs.load(path)
    refused(model.ModelError, lambda: model.first_cut(spec, run.tables, log=quiet),
            "[start.pair]", "both of fingers and gm_id")
    path = edited_spec(tmp_path, "fingers = 48 ", "# fingers = 48 ")
    spec = specs.load(path)
    refused(model.ModelError, lambda: model.first_cut(spec, run.tables, log=quiet),
            "[start.pair]", "neither of fingers and gm_id")


def test_misspelt_start_group(run):
    start = copy.deepcopy(run.spec.start)
    start["pairs"] = start.pop("pair")
    spec = dataclasses.replace(run.spec, start=start)
    refused(model.ModelError, lambda: model.first_cut(spec, run.tables, log=quiet), "pairs")


def test_row_of_figure_the_model_lacks(run):
    spec = dataclasses.replace(run.spec, rows=run.spec.rows + [Row("slew_v_us", minimum=1.0, unit="V/us")])
    refused(SizingError, lambda: size.judge(spec, run.results), "'slew_v_us'", "gbw_mhz", "dc_gain_db")


# Off the grid or out of saturation

def test_cascode_off_grid(run):
    spec = with_start(run.spec, "pcas", {"finger_w": 5.0, "l": 3.0, "gm_id": 18})
    design = model.first_cut(spec, run.tables, log=quiet)
    results = size.evaluate(model, design, spec, run.tables, run.coefficients)
    failed = [corner for corner, result in results.items() if result.failure]
    for corner in spec.corners:
        print(f"  {corner:7}: {results[corner].failure or 'slack %.1f mV' % results[corner].figures['slack_mv']}")
    assert failed == ["ss_hot", "ff_hot"]
    for corner in failed:
        result = results[corner]
        assert result.figures == {}
        assert "M4A" in result.failure and "VSB" in result.failure
        assert float(re.search(r"\|VSB\| ([0-9.]+) V", result.failure).group(1)) > 0.4

    # Take the first corner without a value as worst of every row
    judgements = size.judge(spec, results)
    for judgement in judgements:
        assert judgement.worst == "ss_hot" and not judgement.passed, judgement.row.figure
    print("\n".join(f"  {line}" for line in size.summary(judgements)))


def test_top_source_out_of_saturation(run):
    """A device below VDSAT keeps the corner's figures, and the slack row misses there and names it"""
    spec = with_start(run.spec, "pcas", {"finger_w": 5.0, "l": 3.3, "gm_id": 8})
    design = model.first_cut(spec, run.tables, log=quiet)
    results = size.evaluate(model, design, spec, run.tables, run.coefficients)
    for corner in spec.corners:
        print(f"  {corner:7}: {results[corner].failure or 'slack %.1f mV' % results[corner].figures['slack_mv']}")
    assert not [corner for corner, result in results.items() if result.failure]
    result = results["ff_hot"]
    assert result.figures["slack_mv"] < 0
    assert result.terms["slack_device"] in ("M3A", "M3B")

    # Confirm the triode bias with a direct lookup
    sizes = design.sizes["top"]
    table = run.tables.get(PFET, "ff125", sizes.finger_w)
    nodes = result.nodes
    vds = nodes["FB"] - nodes["VDD"]
    vdsat = table.lookup("VDSAT", L=sizes.length, VGS=nodes["PB"] - nodes["VDD"], VDS=vds, VSB=0.0)
    print(f"  ff_hot M3B: |VDS| {abs(vds):.4f} V, VDSAT {abs(vdsat):.4f} V by lookup")
    assert abs(vds) < abs(vdsat)

    judgements = size.judge(spec, results)
    slack = next(judgement for judgement in judgements if judgement.row.figure == "slack_mv")
    assert slack.worst == "ff_hot" and not slack.passed
    lines = size.corner_table(spec, result, judgements)
    assert any(line.strip().startswith("slack_mv") and "MISS" in line for line in lines)
    assert "least slack in M3" in lines[-1]


def test_unsettled_corner_names_device(run):
    spec = with_start(run.spec, "pcas", {"finger_w": 5.0, "l": 3.7, "gm_id": 8})
    design = model.first_cut(spec, run.tables, log=quiet)
    results = size.evaluate(model, design, spec, run.tables, run.coefficients)
    names = {row[0] for row in model.DEVICES}
    failed = {corner: result.failure for corner, result in results.items() if result.failure}
    for corner, failure in failed.items():
        print(f"  {corner:7}: {failure}")
    for corner, failure in failed.items():
        assert names & set(re.findall(r"\b\w+\b", failure)), f"{corner}: {failure}"


# Mirror reference fingers

def test_reference_fingers():
    cases = [
        (10, [6.0, 0.4, 0.4], 10),    # every member whole
        (10.4, [6.0, 0.4, 0.4], 10),
        (10, [0.21], 10),             # 2 of 2.1, 4.8 % off
        (10, [0.19], 11),             # 2 of 1.9, 5.3 % off
        (6, [0.4], 5),                # 2.4 and 2.8 round 7 % or more off, 5 gives 2 exactly and lies nearest
        (8, [0.4], 10),               # 5 and 10 give whole members, and 10 lies nearer 8
        (0.3, [2.0], 1),
        (1, [0.01], 4),               # none within 5 % up to four times, so the least error
    ]
    for ideal, ratios, expected in cases:
        count = model.reference_fingers(ideal, ratios)
        errors = [max(1, round(count * ratio)) / (count * ratio) - 1 for ratio in ratios]
        print(f"  ideal {ideal:g}, ratios {ratios}: {count} fingers (expected {expected}), member errors "
              + ", ".join(f"{error * 100:+.1f} %" for error in errors))
        assert count == expected


def test_first_cut_mirrors(run):
    sizes = run.design.sizes
    currents = {group: model.group_current(group, run.design.currents, run.spec.ibias) for group in model.GROUPS}
    for family, members in model.FAMILIES.items():
        reference = members[0]
        for member in members:
            ratio = sizes[member].fingers / sizes[reference].fingers * currents[reference] / currents[member]
            print(f"  {family:6} {member:9} x {sizes[member].fingers:2}: {ratio:.3f} of its design current")
            assert (sizes[member].finger_w, sizes[member].length) == (sizes[reference].finger_w,
                                                                      sizes[reference].length)
            assert abs(ratio - 1) <= 0.05


def test_anchor_keeps_its_gm_id(run):
    spec = with_start(run.spec, "top", dict(run.spec.start["top"], gm_id=6))
    sizes = spec.start["top"]
    table = run.tables.get(PFET, "tt27", sizes["finger_w"])
    gate = table.lookup_vgs(L=sizes["l"], VDS=-0.3, VSB=0.0, GM_ID=6)
    density = table.lookup("ID_W", L=sizes["l"], VGS=gate, VDS=-0.3, VSB=0.0)
    current = model.group_current("top", spec.start, spec.ibias)
    asked = round(current / (density * sizes["finger_w"]))
    try:
        design = model.first_cut(spec, run.tables, log=quiet)
    except model.ModelError as error:
        print(f"  ModelError: {error}")
        return
    drawn = design.sizes["top"].fingers
    print(f"  top at gm/ID 6: {density * 1e6:.4g} uA/um, {asked} fingers asked, {drawn} drawn; "
          f"bias_p x {design.sizes['bias_p'].fingers} for {spec.start['i_bias_p'] * 1e6:g} uA")
    assert abs(drawn - asked) <= 1


# Table operating point against lookup

OFF_GRID = {
    NFET: [(0.7, 0.43, 0.51, 0.13, 3), (2.6, 0.71, 0.33, 0.02, 1), (0.16, 0.27, 1.13, 0.38, 48)],
    PFET: [(1.7, -0.47, -0.29, -0.17, 7), (0.44, -0.83, -1.11, -0.02, 1), (6.3, -0.31, -0.07, -0.33, 10)],
}


@pytest.mark.parametrize("corner", ["tt27", "ss125"])
@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("width", WIDTHS)
def test_operating_point_equals_lookup(table_folder, device, corner, width):
    table = open_table(table_folder, device, corner, width)
    for length, vgs, vds, vsb, fingers in OFF_GRID[device]:
        where = dict(L=length, VGS=vgs, VDS=vds, VSB=vsb, fingers=fingers)
        point = table.operating_point(**where)
        worst = 0.0
        for name in STORED:
            single = table.lookup(name, **where)
            assert point[name] == pytest.approx(single, rel=1e-9, abs=1e-300), f"{name} at {where}"
            worst = max(worst, abs(point[name] / single - 1))
        print(f"  {device} {corner} w{width:g} at {where}: ID {point['ID'] * 1e6:.4f} uA, "
              f"gm {point['GM'] * 1e6:.4f} uS, largest relative difference {worst:.1e}")


@pytest.mark.parametrize("device, where", [
    (NFET, dict(L=1.0, VGS=1.3, VDS=0.6, VSB=0.0)),
    (NFET, dict(L=0.1, VGS=0.5, VDS=0.6, VSB=0.0)),
    (NFET, dict(L=1.0, VGS=0.5, VDS=0.01, VSB=0.0)),
    (NFET, dict(L=1.0, VGS=0.5, VDS=0.6, VSB=0.45)),
    (PFET, dict(L=1.0, VGS=0.2, VDS=-0.6, VSB=0.0)),
    (PFET, dict(L=1.0, VGS=-0.5, VDS=-0.6, VSB=-0.41)),
])
def test_operating_point_refuses_like_lookup(table_folder, device, where):
    table = open_table(table_folder, device, "tt27", 5.0)
    point = refused(TableError, lambda: table.operating_point(**where), "outside the grid")
    single = refused(TableError, lambda: table.lookup("GM", **where), "outside the grid")
    assert point == single


def test_nan_bias_is_refused(table_folder):
    table = open_table(table_folder, NFET, "tt27", 5.0)
    where = dict(L=1.0, VGS=math.nan, VDS=0.6, VSB=0.0)
    for name, call in (("operating_point", lambda: table.operating_point(**where)),
                       ("lookup", lambda: table.lookup("GM", **where))):
        try:
            answer = call()
        except TableError as error:
            print(f"  {name}: TableError: {error}")
        except ValueError as error:
            print(f"  {name}: {type(error).__name__}: {error}")
            assert False, f"{name} gave no TableError"
        else:
            print(f"  {name}: {answer}")
            assert False, f"{name} gave values at VGS = NaN"


# Committed sizing file

def test_read_sizing_equals_written(run, tmp_path):
    path = size.write_sizing(tmp_path / "core.toml", model, run.spec, run.design, run.results, "test")
    design, spec_name = size.read_sizing(path, model)
    for group in model.GROUPS:
        read, cut = design.sizes[group], run.design.sizes[group]
        print(f"  {group:9} {read.finger_w:g} / {read.length:g} x {read.fingers} read, "
              f"{cut.finger_w:g} / {cut.length:g} x {cut.fingers} written")
        assert read == cut, group
    assert design.cc == run.design.cc and design.rz == run.design.rz
    assert (design.cc_plate, design.cc_mult, design.rz_length) == \
        (run.design.cc_plate, run.design.cc_mult, run.design.rz_length)
    assert design.currents == pytest.approx(run.design.currents, rel=1e-6)
    assert spec_name == run.spec.path.as_posix()


def test_committed_predictions_equal_the_model(run):
    """The predictions in sizing/core.toml are the model's figures of its own sizes"""
    design, _ = size.read_sizing(SIZING, model)
    data = tomllib.loads(SIZING.read_text())
    for entry in data["prediction"]:
        result = model.figures(design, run.spec, entry["corner"], run.tables, run.coefficients)
        for figure in ("supply_ua", "dc_gain_db", "pm_deg_3p", "offset_mv"):
            assert result.figures[figure] == pytest.approx(entry[figure], rel=1e-3), (entry["corner"], figure)


def test_read_sizing_refusals(tmp_path):
    refused(SizingError, lambda: size.read_sizing(tmp_path / "absent.toml", model), "absent.toml", "does not exist")

    path = tmp_path / "garbled.toml"
    path.write_text("[design\ncc = 8e-12\n")
    refused(SizingError, lambda: size.read_sizing(path, model), "cannot read sizing file")

    # Drop the second-stage device
    text = SIZING.read_text()
    block = text[text.index('[[device]]\nname = "M7"'):text.index('[[device]]\nname = "M8"')]
    path = tmp_path / "short.toml"
    path.write_text(text.replace(block, ""))
    assert "M7" not in [device["name"] for device in tomllib.loads(path.read_text())["device"]]
    refused(SizingError, lambda: size.read_sizing(path, model), "no device M7")


def test_read_sizing_device_without_length(tmp_path):
    text = SIZING.read_text()
    start = text.index('name = "M7"')
    cut = text.index("\nl = ", start) + 1
    end = text.index("\n", cut) + 1
    path = tmp_path / "no_length.toml"
    path.write_text(text[:cut] + text[end:])
    refused(SizingError, lambda: size.read_sizing(path, model), "M7", "l")


# The correction pair's draw from the folding nodes

def spec_with(tmp_path, old, new):
    text = SPEC.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "core.toml"
    path.write_text(text.replace(old, new).replace('pelgrom = "sizing/pelgrom.toml"', f'pelgrom = "{PELGROM}"'))
    return path


@pytest.mark.parametrize("draw", [0.0, 0.25e-6, 0.5e-6])
def test_fold_draw_leaves_the_cascodes(run, tmp_path, draw):
    spec = specs.load(spec_with(tmp_path, "fold_draw = 0.25e-6", f"fold_draw = {draw!r}"))
    result = model.figures(run.design, spec, "tt", run.tables, run.coefficients)
    assert result.failure is None, result.failure
    currents = result.currents
    for side in "AB":
        cascode = currents["top" + side] - currents["pair"] - draw
        print(f"  draw {draw * 1e6:.2f} uA, side {side}: top {currents['top' + side] * 1e6:.4f} uA, pair "
              f"{currents['pair'] * 1e6:.4f} uA, cascode {currents['cascode' + side] * 1e6:.4f} uA")
        assert currents["cascode" + side] == pytest.approx(cascode, rel=1e-9)


def test_fold_draw_refused(tmp_path):
    refused(SpecError, lambda: specs.load(spec_with(tmp_path, "fold_draw = 0.25e-6", "fold_draw = -1e-9")),
            "fold_draw", "negative")
    refused(SpecError, lambda: specs.load(spec_with(tmp_path, "fold_draw = 0.25e-6", 'fold_draw = "a lot"')),
            "fold_draw")


def test_fold_draw_in_the_verify_subcircuit(run):
    from padim import verify
    text = verify.subcircuit(model, run.design, spec=run.spec)
    print("  " + "\n  ".join(line for line in text.splitlines() if line.startswith(("idraw", "xcc", "xrz"))))
    assert "idraw_fa FA VSS dc 2.5e-07" in text and "idraw_fb FB VSS dc 2.5e-07" in text
    assert "idraw" not in verify.subcircuit(model, run.design)


# Cc and Rz as drawn in the sizing file

@pytest.mark.parametrize("case", ["no RZ", "RZ of two units", "CC not square", "CC of 2.5 plates",
                                  "RZ of another model", "CC without w"])
def test_sizing_with_garbled_passives_refused(run, tmp_path, case):
    path = size.write_sizing(tmp_path / "core.toml", model, run.spec, run.design, run.results, "test")
    text = path.read_text()
    plate = f"w = {run.design.cc_plate:g}\nl = {run.design.cc_plate:g}\nmult = {run.design.cc_mult}"
    changes = {
        "no RZ": ('name = "RZ"', 'name = "RZ2"'),
        "RZ of two units": ('w = 0.69\nl = ' + f"{run.design.rz_length:g}\nmult = 1",
                            'w = 0.69\nl = ' + f"{run.design.rz_length:g}\nmult = 2"),
        "CC not square": (plate, plate.replace(f"l = {run.design.cc_plate:g}", "l = 20")),
        "CC of 2.5 plates": (plate, plate.replace(f"mult = {run.design.cc_mult}", "mult = 2.5")),
        "RZ of another model": ('model = "sky130_fd_pr__res_high_po_0p69"', 'model = "sky130_fd_pr__res_xhigh_po_0p69"'),
        "CC without w": (plate, plate.replace(f"w = {run.design.cc_plate:g}\n", "")),
    }
    old, new = changes[case]
    assert text.count(old) == 1, case
    path.write_text(text.replace(old, new))
    print(f"  {case}:")
    refused(SizingError, lambda: size.read_sizing(path, model), str(path))


def test_drawn_passives_give_their_values_at_the_sizing_corner(run):
    """Cc and Rz of the first cut equal the measured devices of their drawn sizes at tt"""
    design, measured = run.design, run.tables.passives()
    cc = passives.capacitance(measured, "tt", design.cc_plate, design.cc_plate, design.cc_mult)
    rz = passives.resistance(measured, "tt", design.rz_length)
    print(f"  Cc {design.cc * 1e12:.5f} pF as {design.cc_mult} plates of {design.cc_plate:g} um "
          f"({cc * 1e12:.5f} pF), Rz {design.rz / 1e3:.4f} kOhm as {design.rz_length:g} um ({rz / 1e3:.4f} kOhm)")
    assert design.cc_plate <= model.MIM_PLATE
    assert design.cc == pytest.approx(cc, rel=1e-5) and design.rz == pytest.approx(rz, rel=1e-5)
    assert (design.cc_mult - 1) * passives.capacitance(measured, "tt", model.MIM_PLATE, model.MIM_PLATE) < cc
