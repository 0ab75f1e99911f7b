"""Supply floors of the class-AB output stage"""

import math

import pytest

from helpers import refused
from ngspice import ROOT
from padim import floors
from padim import spec as specs
from padim.table import TableCache

SPEC = ROOT / "specs" / "classab.toml"


@pytest.fixture(scope="module")
def tables(table_folder):
    return TableCache(table_folder)


@pytest.fixture(scope="module")
def classic():
    return floors.variants(specs.load(SPEC))[0]


def edited(tmp_path, old, new):
    text = SPEC.read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / "classab.toml"
    path.write_text(text.replace(old, new, 1).replace('pelgrom = "sizing/pelgrom.toml"',
                                                       f'pelgrom = "{ROOT / "sizing" / "pelgrom.toml"}"'))
    return specs.load(path)


# Ranges and verdicts

@pytest.mark.parametrize("first,second,expected", [
    ((1.0, 3.0), (2.0, 4.0), (2.0, 3.0)),
    ((2.0, 4.0), (1.0, 3.0), (2.0, 3.0)),
    ((1.0, 2.0), (2.0, 3.0), (2.0, 2.0)),          # touching ends still meet
    ((1.0, 2.0), (2.0 + 1e-12, 3.0), None),        # just apart do not
    ((1.0, 2.0), None, None),
    (None, (1.0, 2.0), None)])
def test_intersect(first, second, expected):
    assert floors.intersect([first, second]) == expected


def test_feasible_just_past_the_supply():
    at = floors.Floors("tt", 1.0, paths={path: 1.0 for path in floors.PATHS})
    assert at.feasible(1.2)
    at.paths["stack_p"] = 1.2
    assert at.feasible(1.2)
    at.paths["stack_p"] = 1.2 + 1e-9
    assert not at.feasible(1.2)
    at.paths["stack_p"] = None
    assert not at.feasible(1.2)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_conflict_names_both_corners_either_order(classic, order):
    windows = {order[0]: None, order[1]: None}
    windows["tt"] = (0.04e-6, 0.7e-6)
    windows["ff_hot"] = (1.9e-6, 2.0e-6)
    result = floors.Study(classic, {}, {corner: windows[corner] for corner in order}, 0.04e-6, None)
    assert floors.conflict(result) == ("ff_hot", "tt")
    assert floors.named_corners(result) == ["ff_hot", "tt"]
    # Overlapping windows name nobody
    result.windows["ff_hot"] = (0.5e-6, 2.0e-6)
    assert floors.conflict(result) is None
    assert floors.named_corners(result) == []


# The spec's variants

def test_variants_of_the_spec():
    found = floors.variants(specs.load(SPEC))
    assert [variant.name for variant in found] == ["classic", "long_stacks", "follows_vt"]
    assert [variant.per_corner for variant in found] == [False, False, True]


def test_variant_lacking_a_role(tmp_path):
    spec = edited(tmp_path, "cascode_n = { l = 1.0, density = 0.1e-6 }\n", "")
    refused(floors.FloorError, lambda: floors.variants(spec), "classic", "lacks cascode_n")


def test_variant_with_garbled_device(tmp_path):
    spec = edited(tmp_path, "top = { l = 2.0, density = 0.1e-6 }", 'top = { l = 2.0, density = "fast" }')
    refused(floors.FloorError, lambda: floors.variants(spec), "classic", "top", "density")


def test_variant_with_short_pfet(tmp_path):
    spec = edited(tmp_path, "out_p = { l = 0.5, density = 0.05e-6 }", "out_p = { l = 0.3, density = 0.05e-6 }")
    refused(ValueError, lambda: floors.variants(spec), "0.3", "0.35")


def test_spec_without_variants(tmp_path):
    text = SPEC.read_text()
    path = tmp_path / "classab.toml"
    path.write_text(text[:text.index("[[floors]]")])
    refused(floors.FloorError, lambda: floors.variants(specs.load(path)), "no [[floors]]")


# Against hand sums and a direct run

def test_output_path_by_hand(tables, classic):
    """The output path at tt is VGS(MNO) + VSG(MPO) + the larger control VDSAT + 50 mV, each looked up here"""
    table_n = tables.get("nfet_01v8_lvt", "tt27", 5.0)
    table_p = tables.get("pfet_01v8_lvt", "tt27", 5.0)
    vgs_n = table_n.lookup_vgs(L=0.5, VDS=0.6, VSB=0.0, ID_W=0.05e-6)
    vgs_p = table_p.lookup_vgs(L=0.5, VDS=-0.6, VSB=0.0, ID_W=0.05e-6)
    dsat_n = table_n.lookup("VDSAT", L=0.5, VGS=table_n.lookup_vgs(L=0.5, VDS=0.2, VSB=0.0, ID_W=0.05e-6),
                            VDS=0.2, VSB=0.0)
    dsat_p = table_p.lookup("VDSAT", L=0.5, VGS=table_p.lookup_vgs(L=0.5, VDS=-0.2, VSB=0.0, ID_W=0.05e-6),
                            VDS=-0.2, VSB=0.0)
    hand = abs(vgs_n) + abs(vgs_p) + max(abs(dsat_n), abs(dsat_p)) + 0.05
    at = floors.paths_at(tables, classic, "tt")
    print(f"  output path at tt: {at.paths['output']:.4f} V, by hand {hand:.4f} V")
    assert at.paths["output"] == pytest.approx(hand, abs=1e-6)


@pytest.mark.parametrize("corner,path,device", [("sf_cold", "stack_p", "msn"), ("ff_hot", "fold_p", "mcasp")])
def test_direct_run_agrees_with_the_floors(tables, classic, tmp_path, corner, path, device):
    """Where a path needs more than 1.2 V, the device on it falls below VDSAT + 50 mV in a run of the
    stage alone; at tt, where the path fits, it keeps its slack"""
    failing = floors.paths_at(tables, classic, corner)
    passing = floors.paths_at(tables, classic, "tt")
    bad = floors.run_stage(tables, classic, corner, tmp_path)
    good = floors.run_stage(tables, classic, "tt", tmp_path)
    slack = {name: run[0][device]["vds"] - run[0][device]["vdsat"] for name, run in (("bad", bad), ("good", good))}
    print(f"  {path}: {failing.paths[path]:.3f} V at {corner}, {passing.paths[path]:.3f} V at tt; {device} slack "
          f"{slack['bad'] * 1e3:.0f} mV and {slack['good'] * 1e3:.0f} mV in the runs")
    assert failing.paths[path] > 1.2 and passing.paths[path] < 1.2
    assert slack["bad"] < floors.SLACK < slack["good"]
    assert device in floors.squeezed(bad[0]) and device not in floors.squeezed(good[0])


def test_garbled_stage_output_refused():
    refused(floors.FloorError, lambda: floors.parse_stage("device mpo id = many vds = 0.6 vdsat = 0.05\n"
                                                          "quiescent = 1e-5\n"), "unparsed")
    refused(floors.FloorError, lambda: floors.parse_stage("node xp = 0.8\n"), "no devices")


def test_leakage_rises_with_temperature(tables):
    hot = floors.leakage(tables, 0.5, "ff_hot")
    cold = floors.leakage(tables, 0.5, "ff_cold")
    print(f"  pfet leakage at VSG = 0, L = 0.5 um: {hot * 1e6:.3g} uA/um at ff_hot, {cold * 1e6:.3g} at ff_cold")
    assert hot > 10 * cold > 0
    assert math.isfinite(hot)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_quiescent_current_from_the_translinear_loop(tables, classic, tmp_path, corner):
    """VSG(MPO) = VSG(MDP1) + VSG(MDP2) - VSG(MCP), each looked up at the currents that the run's
    bias network sets, gives the output pfet's current of the op run"""
    run = floors.run_stage(tables, classic, corner, tmp_path)
    predicted, vsg = floors.translinear_quiescent(tables, classic, corner, run)
    devices = run[0]
    print(f"  {corner}: stack {devices['mdp1']['id'] * 1e6:.3f} uA, MCP {devices['mcp']['id'] * 1e6:.3f} uA; "
          f"VSG(MPO) {vsg:.4f} V from the loop; quiescent {predicted * 1e6:.3f} uA from the tables, "
          f"{run[2] * 1e6:.3f} uA in the run")
    assert predicted == pytest.approx(run[2], rel=0.05)
