"""The search that sizes the core"""

import math
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from helpers import core_first_cut_spec, refused
from ngspice import ROOT
from padim import search, size
from padim import spec as specs
from padim.spec import Row, SpecError
from padim.table import TableCache
from padim.topology import folded_cascode as model

SPEC = core_first_cut_spec()
SIZING = ROOT / "sizing" / "core.toml"
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"


def quiet(line):
    pass


def small_spec(folder, iterations=3, replace=()):
    """The core spec at tt alone with a few iterations, and any passages replaced"""
    text = SPEC.read_text()
    corners = 'corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_cold"]'
    assert text.count(corners) == 1
    text = text.replace(corners, 'corners = ["tt"]')
    for old, new in replace:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    text = text.replace('pelgrom = "sizing/pelgrom.toml"', f'pelgrom = "{ROOT / "sizing" / "pelgrom.toml"}"')
    assert text.count("\n[search]\n") == 1
    text = text.replace("\n[search]\n", f"\n[search]\niterations = {iterations}\n")
    path = folder / "core.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def tables(table_folder):
    return TableCache(table_folder)


# Bounds

@pytest.mark.parametrize("device,length,expected", [
    (NFET, 2.0, (1.005, 2.0)), (NFET, 8.0, (4.005, 8.0)), (NFET, 1.0, (0.505, 1.0)),
    (PFET, 3.0, (2.005, 4.0)), (PFET, 0.35, (0.35, 0.5)), (PFET, 2.005, (2.005, 4.0))])
def test_model_bin(device, length, expected):
    assert model.model_bin(device, length) == pytest.approx(expected)


def test_budgeted_pair_within_every_corners_density(tables):
    """The pair at its first cut's 3 uA reaches a gm/ID at tt that the hot corners never reach, yet its
    current density lies inside every corner's range, so a density bound keeps it where a gm/ID bound
    would not"""
    sizes = model.Sizes(5.0, 1.0, 48)
    corners = list(specs.CORNERS.values())
    low, high = model.density_range(tables, NFET, sizes, corners, [sizes.length])
    budget = 3e-6 / sizes.width
    tt = tables.get(NFET, "tt27", 5.0)
    vgs = tt.lookup_vgs(L=1.0, VDS=0.6, VSB=0.0, ID_W=budget)
    at_budget = tt.lookup("GM_ID", L=1.0, VGS=vgs, VDS=0.6, VSB=0.0)
    grid = np.linspace(0.05, 1.1, 106)
    hottest = {corner: float(np.max(tables.get(NFET, corner, 5.0).lookup("GM_ID", L=1.0, VGS=grid, VDS=0.6)))
               for corner in ("ss125", "ff125")}
    print(f"  density range {low * 1e6:.4g} to {high * 1e6:.4g} uA/um, budget {budget * 1e6:.4g} uA/um; "
          f"gm/ID {at_budget:.2f} at tt, at most {hottest['ss125']:.2f} at ss125 and {hottest['ff125']:.2f} at ff125")
    assert low < budget < high
    assert all(at_budget > value for value in hottest.values())

    # The committed sizing holds the pair as drawn, at a searched current whose density every corner reaches
    design, _ = size.read_sizing(SIZING, model)
    searched = design.currents["i_pair"]
    print(f"  committed pair current {searched * 1e6:.4g} uA, {searched / sizes.width * 1e6:.4g} uA/um")
    assert design.sizes["pair"] == sizes
    assert model.SEARCH_CURRENTS["i_pair"][0] <= searched <= model.SEARCH_CURRENTS["i_pair"][1]
    assert low < searched / sizes.width < high


def test_every_density_bound_lies_in_every_corner(tables):
    spec = specs.load(SPEC)
    first = model.first_cut(spec, tables, log=quiet)
    for variable in model.search_variables(first, spec, tables):
        print(f"  {variable.name:16} {variable.start:.4g} in {variable.low:.4g} to {variable.high:.4g}")
        assert variable.low < variable.high
        assert variable.low <= variable.start <= variable.high


# Margins as the search sees them

def test_relative_margin_just_past_each_limit():
    least, most = Row("gbw_mhz", minimum=1.0), Row("supply_ua", maximum=16.0)
    assert search.relative_margin(least, 1.001) == pytest.approx(0.001)
    assert search.relative_margin(least, 0.999) == pytest.approx(-0.001)
    assert search.relative_margin(most, 15.984) == pytest.approx(0.001)
    assert search.relative_margin(most, 16.016) == pytest.approx(-0.001)


def test_quantised_keeps_eight_digits():
    values = search.quantised([1.234567891, -0.000987654321, 0.0, 5e12, math.inf])
    assert list(values[:4]) == pytest.approx([1.2345679, -0.00098765432, 0.0, 5e12], rel=1e-12)
    assert values[4] == math.inf
    # Numbers that differ in their last bits come out the same
    assert search.quantised(0.1 + 0.2) == search.quantised(0.3)


def test_slack_row_split_by_device(tables):
    spec = specs.load(SPEC)
    first = model.first_cut(spec, tables, log=quiet)
    result = model.figures(first, spec, "tt", tables, size.Coefficients(ROOT / "sizing" / "pelgrom.toml"))
    values = model.SPLIT_FIGURES["slack_mv"](result)
    assert len(values) == len(model.DEVICES)
    assert min(values) == pytest.approx(result.figures["slack_mv"])


# The worst row and corner that the search reports

# Three rows, the middle one split over three devices, at four corners
WORST_ROWS = [Row("gbw_mhz", minimum=1.0), Row("slack_mv", minimum=50.0), Row("offset_mv", maximum=0.8)]
WORST_CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold"]
WORST_DEVICES = ("M1A", "M4A", "M5A")

# Sites (row, device line within the row, corner) of the least margin and of a smaller miss
WORST_SITES = {
    "worst row first, worst corner last": ((0, 0, 3), (2, 0, 0)),
    "worst row last, worst corner first": ((2, 0, 0), (0, 0, 3)),
    "worst device last of its row": ((1, 2, 1), (0, 0, 3)),
    "worst device in the middle of its row, corner first": ((1, 1, 0), (2, 0, 3)),
}


def stub_search():
    """A model and a spec with the rows and corners above, and one variable"""
    variable = model.Variable("i_tail", 6.0, 3.0, 12.0, "stub")
    stub = SimpleNamespace(SPLIT_FIGURES={"slack_mv": None}, DEVICES=WORST_DEVICES,
                           search_variables=lambda base, spec, tables: [variable])
    spec = SimpleNamespace(rows=WORST_ROWS, corners=WORST_CORNERS, sizing_corner="tt",
                           search={"iterations": 0, "penalty": 10.0, "reach": 2.0})
    return stub, spec, variable


def planted_margins(worst, other):
    """Distinct positive margins, each line's least at another corner, with two misses planted"""
    offsets = np.cumsum([0, 1, len(WORST_DEVICES), 1])
    lines, corners = np.meshgrid(np.arange(offsets[-1]), np.arange(len(WORST_CORNERS)), indexing="ij")
    margins = 0.1 + 0.05 * lines + 0.01 * ((lines + corners) % len(WORST_CORNERS))
    for (row, line, corner), value in ((worst, -0.3), (other, -0.1)):
        margins[offsets[row] + line, corner] = value
    return offsets, margins


def stubbed_evaluate(margins):
    def evaluate(self, z, keep=False):
        results = {corner: SimpleNamespace(failure=None) for corner in WORST_CORNERS}
        return 10.0, margins, object(), results
    return evaluate


def expected_worst(offsets, margins, index):
    """A row's least margin over every line and corner, and its corner"""
    block = margins[offsets[index]:offsets[index + 1]]
    column = int(np.argmin(block.min(axis=0)))
    return float(block.min()), WORST_ROWS[index].figure, WORST_CORNERS[column]


@pytest.mark.parametrize("case", list(WORST_SITES))
def test_worst_row_and_corner(monkeypatch, case):
    offsets, margins = planted_margins(*WORST_SITES[case])
    monkeypatch.setattr(search.Problem, "evaluate", stubbed_evaluate(margins))
    stub, spec, variable = stub_search()
    problem = search.Problem(stub, spec, None, None, None, [variable], 1.5)
    assert list(problem.offsets) == list(offsets)
    z = np.zeros(1 + len(WORST_ROWS))

    # Compare every row's worst and the point's worst with a search of the whole array
    for index, row in enumerate(WORST_ROWS):
        assert problem.worst_of(z, row) == expected_worst(offsets, margins, index), row.figure
    row, _, corner = WORST_SITES[case][0]
    least = (-0.3, WORST_ROWS[row].figure, WORST_CORNERS[corner])
    print(f"  {case}: worst {least[1]} at {least[2]}; the search gives {problem.worst(z)}")
    assert problem.worst(z) == least


@pytest.mark.parametrize("case", list(WORST_SITES))
def test_search_reports_worst_row_and_corner(monkeypatch, case):
    """The progress line and the first cut's misses name the least margin and its corner"""
    offsets, margins = planted_margins(*WORST_SITES[case])
    monkeypatch.setattr(search.Problem, "evaluate", stubbed_evaluate(margins))
    stub, spec, _ = stub_search()
    lines = []
    outcome = search.search(stub, spec, None, None, None, 1.5, log=lines.append, workers=1)
    row, _, corner = WORST_SITES[case][0]
    figure, corner = WORST_ROWS[row].figure, WORST_CORNERS[corner]
    print("\n".join(f"  {text}" for text in lines if "worst" in text or "misses" in text))
    assert outcome.history[0][2:] == (-0.3, figure, corner)
    assert f"worst {figure} at {corner} (-30.00 % of its limit)" in "\n".join(lines)

    # Name each missed row at the corner of its least margin
    misses = [text for text in lines if text.startswith("the first cut misses")]
    assert len(misses) == 2
    for index in range(len(WORST_ROWS)):
        least, figure, corner = expected_worst(offsets, margins, index)
        if least < 0:
            assert f"misses {figure} by {-least * 100:.2f} % of its limit at {corner};" in "\n".join(misses)


def test_worst_of_unknown_row_refused(monkeypatch):
    _, margins = planted_margins(*WORST_SITES["worst device last of its row"])
    monkeypatch.setattr(search.Problem, "evaluate", stubbed_evaluate(margins))
    stub, spec, variable = stub_search()
    problem = search.Problem(stub, spec, None, None, None, [variable], 1.5)
    with pytest.raises(ValueError):
        problem.worst_of(np.zeros(1 + len(WORST_ROWS)), Row("pm_deg_3p", minimum=60.0))


# The search on a small spec

FLOOR_MISS = ("listed miss: with numpy's x86-64-v3 code, which the Makefile sets (an AMD EPYC, 2026-12-21), "
              "the search converges after 18 iterations at a point that misses pm_deg_3p, gain_margin_db_0p5p and "
              "slack_mv at tt beside offset_mv, where other machines gave offset_mv alone; offset_mv at tt is named")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=FLOOR_MISS)
def test_row_past_a_floor_is_named(table_folder, tmp_path):
    """The pair is not a variable, so its offset term alone (0.487 mV at tt) is a floor; a limit just
    below it cannot be met, and the printout names the row and the corner"""
    path = small_spec(tmp_path, iterations=20, replace=[("max = 0.78\n", "max = 0.48\n")])
    lines = []
    design, results, judgements, misses = size.size(path, tmp_path / "out.toml", table_folder, "test",
                                                    log=lines.append, workers=1)
    text = "\n".join(lines)
    print("\n".join(line for line in lines if "offset" in line or "search" in line))
    assert results["tt"].terms["offset_pair_mv"] > 0.48
    assert [(miss.row.figure, miss.worst) for miss in misses] == [("offset_mv", "tt")]
    assert "no design within the search's bounds meets offset_mv" in text
    assert "offset_mv at tt" in text


def test_same_result_with_one_and_two_workers(table_folder, tmp_path):
    path = small_spec(tmp_path, iterations=2)
    spec = specs.load(path)
    tables = TableCache(table_folder)
    coefficients = size.Coefficients(spec.pelgrom)
    first = model.first_cut(spec, tables, log=quiet)
    one = search.search(model, spec, tables, coefficients, first, 1.5, log=quiet, workers=1)
    two = search.search(model, spec, tables, coefficients, first, 1.5, log=quiet, workers=2)
    print(f"  {one.iterations} iterations, {one.evaluations} evaluations; supply "
          f"{one.results['tt'].figures['supply_ua']:.6f} and {two.results['tt'].figures['supply_ua']:.6f} uA")
    assert one.values == two.values
    assert one.evaluations == two.evaluations


def test_search_settings_refused(tmp_path):
    path = small_spec(tmp_path, iterations=-1)
    refused(SpecError, lambda: specs.load(path), "iterations", "-1")
    text = path.read_text().replace("iterations = -1", "iterations = 3\nstep = 2")
    path.write_text(text)
    refused(SpecError, lambda: specs.load(path), "[search]", "step")
    path.write_text(text.replace("step = 2", "reach = 1.0"))
    refused(SpecError, lambda: specs.load(path), "reach", "exceed 1")
    path.write_text(text.replace("step = 2", "reach = 1.001"))
    assert specs.load(path).search["reach"] == 1.001

    # Guard band of the search, just past each end
    for guard in ("0.5", "-0.001", '"some"'):
        path.write_text(text.replace("step = 2", f"reach = 2.0\nguard = {guard}").replace("guard = 0.04", ""))
        refused(SpecError, lambda: specs.load(path), "guard")
    path.write_text(text.replace("step = 2", "reach = 2.0").replace("guard = 0.04", "guard = 0.499"))
    assert specs.load(path).search["guard"] == 0.499


# The committed sizing

def test_rounding_keeps_every_row_that_the_search_met():
    data = tomllib.loads(SIZING.read_text())
    spec = specs.load(SPEC)
    shortfalls = {key[len("shortfall_"):]: value for key, value in data["search"].items()
                  if key.startswith("shortfall_")}
    assert set(shortfalls) == {row.figure for row in spec.rows}
    for row in spec.rows:
        values = {entry["corner"]: entry.get(row.figure) for entry in data["prediction"]}
        held = all(row.judge(value) for value in values.values())
        print(f"  {row.figure:12} shortfall {shortfalls[row.figure]:.4g}; "
              f"{'met' if held else 'missed'} at every corner after rounding")
        if shortfalls[row.figure] == 0:
            assert held, row.figure


# Corners without a bias

def test_corners_without_a_bias_named_before_the_search(table_folder, tmp_path):
    """A first cut whose PMOS cascode leaves the tables' body bias at the hot corners: the search
    names both before it starts and counts each of their rows as missed by its whole limit"""
    text = SPEC.read_text()
    old = "[start.pcas]\nfinger_w = 5.0\nl = 3.0\ngm_id = 16\n"
    assert text.count(old) == 1
    path = tmp_path / "core.toml"
    path.write_text(text.replace(old, old.replace("gm_id = 16", "gm_id = 18")).replace(
        'pelgrom = "sizing/pelgrom.toml"', f'pelgrom = "{ROOT / "sizing" / "pelgrom.toml"}"').replace(
        "\n[search]\n", "\n[search]\niterations = 0\n"))
    spec = specs.load(path)
    tables = TableCache(table_folder)
    coefficients = size.Coefficients(spec.pelgrom)
    first = model.first_cut(spec, tables, log=quiet)
    lines = []
    outcome = search.search(model, spec, tables, coefficients, first, 1.5, log=lines.append, workers=1)
    named = next(line for line in lines if line.startswith("corners without a bias at the start"))
    print(f"  {named}")
    assert "ss_hot" in named and "ff_hot" in named and "tt:" not in named
    problem = search.Problem(model, spec, tables, coefficients, first, model.search_variables(first, spec, tables),
                             1.5)
    problem.supply_start = 1.0
    _, margins, _, results = problem.evaluate(np.zeros(len(problem.names)))
    for column, corner in enumerate(spec.corners):
        failed = results[corner].failure is not None
        assert failed == (corner in ("ss_hot", "ff_hot")), corner
        if failed:
            assert np.all(margins[:, column] == search.FAILED)
    assert outcome.iterations == 0
