"""Input pair benches against hand values and direct runs"""

import math
import re
import statistics
import tomllib
from pathlib import Path

import pytest

from ngspice import ROOT, SpiceError, bench_deck, kit_parameter, models, run_deck
from padim.mismatch import coefficients, vgs_sigma
from padim.table import open_table

SCHEMATIC = ROOT / "netlist" / "input_pair.spice"
PLANTED = ROOT / "tests" / "cases" / "input_pair_planted.spice"
OP_BENCH = ROOT / "benches" / "pair_op.sp"
OFFSET_BENCH = ROOT / "benches" / "pair_offset.sp"
SIZES = tomllib.loads((ROOT / "sizing" / "provisional.toml").read_text())["input_pair"]
COEFFICIENTS = ROOT / "sizing" / "pelgrom.toml"


def device_lines(path):
    return [line for line in Path(path).read_text().splitlines() if line.upper().startswith("XM")]


def planted(plant1, plant2):
    return [f".param plant1={plant1} plant2={plant2}"]


# Schematic against the sizing file

def test_schematic_matches_sizes():
    lines = device_lines(SCHEMATIC)
    print(f"  {len(lines)} devices in {SCHEMATIC.name}")
    assert len(lines) == 2
    for line in lines:
        values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
        assert SIZES["device"] in line
        assert float(values["W"]) == SIZES["finger_w"]
        assert float(values["L"]) == SIZES["l"]
        assert int(values["m"]) == SIZES["fingers"]
        assert int(values["mult"]) == SIZES["fingers"]


# gm and VGS against one device run directly

def direct_device(section="tt", temp=27):
    deck = f"""one input device at 3 uA
{models(section)}
.temp {temp}
vd d 0 0.9
vg g 0 0.6
isrc s 0 {SIZES['current']}
xm d g s 0 {SIZES['device']} W={SIZES['finger_w']} L={SIZES['l']} nf=1 mult={SIZES['fingers']} m={SIZES['fingers']}
.control
op
let gm_us = @m.xm.m{SIZES['device']}[gm] * 1e6
let vgs_v = 0.6 - v(s)
echo "gm_us = $&gm_us"
echo "vgs_v = $&vgs_v"
.endc
.end
"""
    figures = run_deck(deck, "direct")
    return figures["gm_us"][0], figures["vgs_v"][0]


@pytest.mark.parametrize("section,temp", [("tt", 27), ("fs", -40)])
def test_gm_and_vgs_against_one_device(section, temp):
    bench = run_deck(bench_deck(OP_BENCH, [SCHEMATIC], section, temp), "pair_op")
    gm_direct, vgs_direct = direct_device(section, temp)
    print(f"  {section} {temp} C: bench gm {bench['gm_us'][0]:.2f} uS, "
          f"direct {gm_direct:.2f} uS; VGS {bench['vgs_v'][0]:.4f} V, direct {vgs_direct:.4f} V")
    assert bench["id_ua"][0] == pytest.approx(SIZES["current"] * 1e6, rel=0.01)
    assert bench["gm_us"][0] == pytest.approx(gm_direct, rel=0.03)
    assert bench["vgs_v"][0] == pytest.approx(vgs_direct, abs=0.005)


def test_gm_hand_value_in_weak_inversion():
    bench = run_deck(bench_deck(OP_BENCH, [SCHEMATIC]), "pair_op")
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    gm_id = bench["gm_us"][0] / bench["id_ua"][0]
    slope = 1 / (gm_id * thermal)
    print(f"  gm/ID {gm_id:.2f} 1/V, so n = {slope:.2f}")
    assert 1.1 < slope < 1.8


# Offset measurement on a planted offset

@pytest.mark.parametrize("plant1,plant2,expected", [("1m", "0", 1.0), ("0", "1m", -1.0),
                                                    ("0", "9.5m", -9.5)])
def test_offset_reads_planted_offset(plant1, plant2, expected):
    deck = bench_deck(OFFSET_BENCH, [PLANTED], extra=planted(plant1, plant2))
    offset = run_deck(deck, "pair_offset")["offset_mv"][0]
    print(f"  planted G1 {plant1}, G2 {plant2}: offset {offset:.4f} mV")
    assert offset == pytest.approx(expected, abs=0.01)


def test_offset_outside_sweep_fails():
    deck = bench_deck(OFFSET_BENCH, [PLANTED], extra=planted("10.5m", "0"))
    with pytest.raises(SpiceError):
        print(run_deck(deck, "pair_offset"))


def test_missing_cell_fails():
    deck = bench_deck(OFFSET_BENCH, [ROOT / "tests" / "cases" / "no_such_cell.spice"])
    with pytest.raises(SpiceError):
        run_deck(deck, "pair_offset")


# Offset sigma against the kit's VT mismatch coefficient

@pytest.fixture(scope="module")
def offset_samples():
    """The offsets of 200 mismatch samples of the pair, run once for the tests below"""
    return run_deck(bench_deck(OFFSET_BENCH, [SCHEMATIC], seeds=200), "pair_offset_mc")["offset_mv"]


def test_offset_sigma_against_hand_value(offset_samples):
    samples = 200
    coefficient = kit_parameter("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt")
    area = SIZES["finger_w"] * SIZES["l"] * SIZES["fingers"]
    hand = math.sqrt(2) * coefficient / math.sqrt(area) * 1e3
    offsets = offset_samples
    sigma = statistics.pstdev(offsets)
    print(f"  {len(offsets)} samples: sigma {sigma:.4f} mV, hand value {hand:.4f} mV "
          f"from {coefficient * 1e3:.3f} mV um over {area:.0f} um2")
    assert len(offsets) == samples
    assert sigma == pytest.approx(hand, rel=0.15)


# Offset sigma against the fitted Pelgrom model

GATE = 0.6      # V, both gates in pair_offset.sp
DRAIN = 0.9     # V, both drains 0.3 V below the 1.2 V supply


def test_offset_sigma_against_fitted_model(offset_samples, table_folder):
    a_vt, a_beta, rho = coefficients(COEFFICIENTS, SIZES["device"], 27)
    table = open_table(table_folder, SIZES["device"], "tt27", SIZES["finger_w"])
    density = SIZES["current"] / (SIZES["fingers"] * SIZES["finger_w"])

    # Settle the tail voltage, which sets the pair's VDS and VSB
    tail = 0.0
    for step in range(1, 21):
        vgs = table.lookup_vgs(L=SIZES["l"], VDS=DRAIN - tail, VSB=tail, ID_W=density)
        change, tail = abs(GATE - vgs - tail), GATE - vgs
        if change < 1e-6:
            break
    else:
        pytest.fail(f"the tail voltage did not settle in {step} steps")
    gm_id = table.lookup("GM_ID", L=SIZES["l"], VGS=vgs, VDS=DRAIN - tail, VSB=tail)

    area = SIZES["finger_w"] * SIZES["l"] * SIZES["fingers"]
    predicted = vgs_sigma(a_vt, a_beta, rho, gm_id, area) * 1e3
    sigma = statistics.pstdev(offset_samples)
    print(f"  {density * 1e6:.4f} uA/um: VGS {vgs:.4f} V, VDS {DRAIN - tail:.4f} V, VSB {tail:.4f} V "
          f"after {step} steps, gm/ID {gm_id:.2f}")
    print(f"  fit A_VT {a_vt:.3f} mV um, A_beta {a_beta:.3f} % um, rho {rho:+.3f} over {area:.0f} um2")
    print(f"  {len(offset_samples)} samples: sigma {sigma:.4f} mV, fit {predicted:.4f} mV "
          f"({(sigma / predicted - 1) * 100:+.1f} %)")
    assert len(offset_samples) == 200
    assert sigma == pytest.approx(predicted, rel=0.10)
