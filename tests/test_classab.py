"""Class-AB op-amp model and benches"""

import pytest

from ngspice import ROOT
from padim import size as sizing
from padim import spec as specs
from padim import verify
from padim.table import TableCache
from padim.topology import classab
from padim.topology.folded_cascode import Biaser

SPEC = ROOT / "specs" / "classab.toml"
SIZING = ROOT / "sizing" / "classab.toml"


@pytest.fixture(scope="module")
def spec():
    return specs.load(SPEC)


@pytest.fixture(scope="module")
def tables(table_folder):
    return TableCache(table_folder)


@pytest.fixture(scope="module")
def design():
    design, _ = sizing.read_sizing(SIZING, classab)
    return design


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory, design, spec):
    """The verify deck of the committed sizing at tt: op, both output benches, AC and noise"""
    folder = tmp_path_factory.mktemp("classab_tt")
    run = verify.Run("corner_tt", folder, verify.corner_deck(classab, spec, "tt"), verify.subcircuit(classab, design))
    verify.run_one(run)
    print(f"  tt run in {run.seconds:.1f} s")
    return {name: value[0] for name, value in run.figures.items()}


# Model

def test_first_cut_diodes_set_the_quiescent_current(spec, tables):
    """The first cut sizes each stack's diodes so that the loop carries i_quiescent at tt"""
    design = classab.first_cut(spec, tables, log=lambda line: None)
    result = classab.figures(design, spec, "tt", tables, sizing.Coefficients(spec.pelgrom))
    assert result.failure is None, result.failure
    asked = spec.start["i_quiescent"] * 1e6
    print(f"  quiescent {result.figures['quiescent_ua']:.3f} uA at tt against {asked:g} uA asked; diodes "
          f"{design.sizes['diode_p'].fingers} and {design.sizes['diode_n'].fingers} fingers")
    # Whole fingers of the diodes and the outputs' VDS move it from the asked value
    assert result.figures["quiescent_ua"] == pytest.approx(asked, rel=0.15)


def test_committed_sizing_predicts_as_written(spec, tables, design):
    result = classab.figures(design, spec, "tt", tables, sizing.Coefficients(spec.pelgrom))
    written = [entry for entry in sizing.sizing_data(SIZING)["prediction"] if entry["corner"] == "tt"][0]
    for figure in ("supply_ua", "quiescent_ua", "dc_gain_db", "pm_deg_3p", "source_ua_0p9", "sink_ua_0p3"):
        assert result.figures[figure] == pytest.approx(written[figure], rel=1e-3), figure


def test_deep_triode_below_the_grid(spec, tables):
    """Below 25 mV a device's current and gm scale with |VDS| and its gds is ID / |VDS|; at 25 mV
    and above the tables answer as they are"""
    biaser = classab.Triode(tables, spec.table_corner("tt"))
    sizes = classab.Sizes(5.0, 4.0, 2)
    at_grid = biaser.point("nfet_01v8_lvt", sizes, 0.45, classab.GRID_VDS, 0, "MSN")
    below = biaser.point("nfet_01v8_lvt", sizes, 0.45, classab.GRID_VDS / 2, 0, "MSN")
    assert below["ID"] == pytest.approx(at_grid["ID"] / 2, rel=1e-12)
    assert below["GM"] == pytest.approx(at_grid["GM"] / 2, rel=1e-12)
    assert below["GDS"] == pytest.approx(below["ID"] / (classab.GRID_VDS / 2), rel=1e-12)
    plain = Biaser(tables, spec.table_corner("tt")).point("nfet_01v8_lvt", sizes, 0.45, 0.3, 0, "MSN")
    assert biaser.point("nfet_01v8_lvt", sizes, 0.45, 0.3, 0, "MSN") == plain
    with pytest.raises(classab.CornerFailure):
        biaser.point("nfet_01v8_lvt", sizes, 0.45, -0.01, 0, "MSN")


def test_output_rows_just_past_their_limits(spec):
    rows = {row.figure: row for row in spec.rows}
    for figure in ("source_ua_0p9", "sink_ua_0p3"):
        assert rows[figure].judge(100.0)
        assert not rows[figure].judge(99.99)
        assert not rows[figure].judge(None)


def test_bench_overdrives_each_output_the_right_way(spec):
    netlist, control = classab.bench(spec)
    text = "\n".join(netlist)
    high, low = spec.common_mode + classab.OVERDRIVE, spec.common_mode - classab.OVERDRIVE
    assert f"vp_source inp_source 0 {high:g}" in text and f"vn_source inn_source 0 {low:g}" in text
    assert f"vp_sink inp_sink 0 {low:g}" in text and f"vn_sink inn_sink 0 {high:g}" in text
    assert "vout_source out_source 0 0.9" in text and "vout_sink out_sink 0 0.3" in text
    assert any("-i(vout_sink)" in line for line in control)


def test_measure_refuses_a_missing_value():
    values = {"id_mpo": -8e-6, "source_ua": 900.0, "source_vsg": 1.1, "sink_vgs": 1.1}
    with pytest.raises(verify.VerifyError, match="sink_ua"):
        verify.bench_figures(classab, values, "corner_tt")


@pytest.mark.parametrize("order", [("MPO", "MNO"), ("MNO", "MPO")])
def test_least_slack_either_order_without_the_triode_devices(order):
    values = {}
    for name, *_ in classab.DEVICES:
        values[f"vds_{name.lower()}"], values[f"vdsat_{name.lower()}"] = 0.5, 0.1
    values[f"vds_{order[0].lower()}"] = 0.15          # 50 mV of slack
    values[f"vds_{order[1].lower()}"] = 0.16          # 60 mV
    values["vds_mb8"] = 0.05                          # in triode by design
    slack, device = verify.least_slack(classab, values)
    assert device == order[0]
    assert slack == pytest.approx(50.0)


# Hand checks against the op run

def test_quiescent_current_from_the_translinear_loop(spec, tables, design, tt_run):
    """VSG(MPO) = VSG(MDP1) + VSG(MDP2) - VSG(MCP), each looked up at the op run's current and VDS,
    gives the output pfet's current of the op run"""
    biaser = Biaser(tables, spec.table_corner("tt"))
    pfet = "pfet_01v8_lvt"

    def vsg(name, group, diode=False):
        current = abs(tt_run[f"id_{name}"])
        return biaser.gate(pfet, design.sizes[group], current, abs(tt_run[f"vds_{name}"]), 0, name, diode=diode)

    loop = vsg("mdp1", "diode_p", True) + vsg("mdp2", "diode_p", True) - vsg("mcp", "control_p")
    hand = biaser.current(pfet, design.sizes["out_p"], loop, abs(tt_run["vds_mpo"]), 0, "MPO")
    run = abs(tt_run["id_mpo"])
    print(f"  by hand: VSG(MPO) {loop:.4f} V from the loop, {hand * 1e6:.3f} uA; op run {run * 1e6:.3f} uA at "
          f"VSG {spec.supply - tt_run['v_xp']:.4f} V")
    assert hand == pytest.approx(run, rel=0.05)


def test_output_currents_from_the_bench_gates(spec, tables, design, tt_run):
    """Each bench's output current against the output device's table current at the bench's gate"""
    biaser = Biaser(tables, spec.table_corner("tt"))
    source = biaser.current("pfet_01v8_lvt", design.sizes["out_p"], tt_run["source_vsg"],
                            spec.supply - classab.SOURCE_AT, 0, "MPO")
    sink = biaser.current("nfet_01v8_lvt", design.sizes["out_n"], tt_run["sink_vgs"], classab.SINK_AT, 0, "MNO")
    print(f"  by hand: source {source * 1e6:.1f} uA at VSG {tt_run['source_vsg']:.3f} V, run {tt_run['source_ua']:.1f} uA; "
          f"sink {sink * 1e6:.1f} uA at VGS {tt_run['sink_vgs']:.3f} V, run {tt_run['sink_ua']:.1f} uA")
    assert tt_run["source_ua"] == pytest.approx(source * 1e6, rel=0.05)
    assert tt_run["sink_ua"] == pytest.approx(sink * 1e6, rel=0.05)


def test_supply_current_adds_up(spec, tt_run):
    """The run's VDD current against the sum of the branches that the op run shows from VDD"""
    branches = ("m3a", "m3b", "mpo", "mb3", "mb4", "mb9", "mdp1", "msp")
    total = sum(abs(tt_run[f"id_{name}"]) for name in branches) + spec.ibias
    print(f"  by hand: {total * 1e6:.4f} uA from the branches, {tt_run['supply_ua']:.4f} uA from VDD")
    assert tt_run["supply_ua"] == pytest.approx(total * 1e6, rel=1e-3)


def test_sizing_without_a_topology_refused(tmp_path):
    text = SIZING.read_text()
    assert 'topology = "classab"\n' in text
    path = tmp_path / "classab.toml"
    path.write_text(text.replace('topology = "classab"\n', ""))
    with pytest.raises(sizing.SizingError, match="lacks topology"):
        sizing.read_topology(path)
    path.write_text(text.replace('topology = "classab"\n', 'topology = "bipolar"\n'))
    with pytest.raises(ValueError, match="no topology 'bipolar'"):
        verify.verify(path, "unused", tmp_path / "work")
