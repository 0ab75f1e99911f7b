"""Input chopper benches against direct runs and planted faults"""

import re
import tomllib
from pathlib import Path

import pytest

from ngspice import ROOT, SpiceError, bench_deck, models, run_deck

SCHEMATIC = ROOT / "netlist" / "input_chopper.spice"
PLANTED = ROOT / "tests" / "cases" / "input_chopper_planted.spice"
RON_BENCH = ROOT / "benches" / "ch1_ron.sp"
CHARGE_BENCH = ROOT / "benches" / "ch1_charge.sp"
SIZES = tomllib.loads((ROOT / "sizing" / "provisional.toml").read_text())["input_chopper"]


def planted(rplant1=1e-3, rplant2=1e-3, iplant1=0, iplant2=0, iplant3=0):
    return [f".param rplant1={rplant1} rplant2={rplant2} iplant1={iplant1} iplant2={iplant2} "
            f"iplant3={iplant3}"]


# Schematic against the sizing file

def test_schematic_matches_sizes():
    lines = [line for line in SCHEMATIC.read_text().splitlines() if line.startswith("X")]
    print(f"  {len(lines)} devices in {SCHEMATIC.name}")
    assert len(lines) == 8
    for line in lines:
        values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
        nfet = SIZES["nfet"] in line
        assert nfet or SIZES["pfet"] in line
        assert float(values["W"]) == SIZES["finger_w"]
        assert float(values["L"]) == SIZES["nfet_l" if nfet else "pfet_l"]
        assert int(values["m"]) == int(values["mult"]) == SIZES["fingers"]


# On-resistance against one gate run directly

def direct_gate(section, temp):
    fingers = SIZES["fingers"]
    deck = f"""one transmission gate at a 0.6 V common mode
{models(section)}
.temp {temp}
vdd vdd 0 1.2
va a 0 0.6
vb b 0 0.601
xn a vdd b 0 {SIZES['nfet']} W={SIZES['finger_w']} L={SIZES['nfet_l']} nf=1 mult={fingers} m={fingers}
xp a 0 b vdd {SIZES['pfet']} W={SIZES['finger_w']} L={SIZES['pfet_l']} nf=1 mult={fingers} m={fingers}
.control
op
let ron_kohm = 1m / -i(vb) / 1000
echo "ron_kohm = $&ron_kohm"
.endc
.end
"""
    return run_deck(deck, "direct_gate")["ron_kohm"][0]


@pytest.mark.parametrize("section,temp", [("tt", 27), ("ss", -40)])
def test_ron_against_one_gate(section, temp):
    bench = run_deck(bench_deck(RON_BENCH, [SCHEMATIC], section, temp), "ch1_ron")["ron_kohm"]
    direct = direct_gate(section, temp)
    print(f"  {section} {temp} C: bench {', '.join(f'{r:.3f}' for r in bench)} kOhm, "
          f"one gate directly {direct:.3f} kOhm")
    assert len(bench) == 4
    for ron in bench:
        assert ron == pytest.approx(direct, rel=0.02)


@pytest.mark.parametrize("plant,changed", [(dict(rplant1=1000), 0), (dict(rplant2=1000), 1)])
def test_ron_reads_planted_resistance(plant, changed):
    clean = run_deck(bench_deck(RON_BENCH, [PLANTED], extra=planted()), "ch1_ron")["ron_kohm"]
    faulty = run_deck(bench_deck(RON_BENCH, [PLANTED], extra=planted(**plant)),
                      "ch1_ron")["ron_kohm"]
    print(f"  clean {clean}, with 1 kOhm planted {faulty}")
    for index in range(4):
        expected = clean[index] + (1.0 if index == changed else 0.0)
        assert faulty[index] == pytest.approx(expected, abs=0.01)


def test_ron_missing_cell_fails():
    deck = bench_deck(RON_BENCH, [ROOT / "tests" / "cases" / "no_such_cell.spice"])
    with pytest.raises(SpiceError):
        run_deck(deck, "ch1_ron")


# Injected charge against the integrated load current

def test_charge_against_integrated_current():
    deck = bench_deck(CHARGE_BENCH, [SCHEMATIC])
    deck = deck.replace("cout1 out1 0 {cload}", "cout1 out1 sense1 {cload}\nvsense1 sense1 0 0")
    deck = deck.replace("cout2 out2 0 {cload}", "cout2 out2 sense2 {cload}\nvsense2 sense2 0 0")
    deck = deck.replace(".endc", "\n".join([
        "meas tran i1_ph1 integ i(vsense1) from=0.99u to=1.015u",
        "meas tran i2_ph1 integ i(vsense2) from=0.99u to=1.015u",
        "meas tran i1_ph2 integ i(vsense1) from=1.99u to=2.015u",
        "meas tran i2_ph2 integ i(vsense2) from=1.99u to=2.015u",
        "let integrated_fc = (i1_ph1 - i2_ph1) * 1e15",
        'echo "integrated_fc = $&integrated_fc"',
        "let integrated_fc = (i1_ph2 - i2_ph2) * 1e15",
        'echo "integrated_fc = $&integrated_fc"',
        "let charge_fc = i1_ph1 * 1e15",
        'echo "charge_fc = $&charge_fc"',
        ".endc"]))
    figures = run_deck(deck, "ch1_charge_integrated")
    print(f"  bench q {figures['q_fc'][0]:.3f} fC, integrated {figures['charge_fc'][0]:.3f} fC; "
          f"dq {figures['dq1_fc'][0]:.4f} and {figures['dq2_fc'][0]:.4f} fC, integrated "
          f"{figures['integrated_fc'][0]:.4f} and {figures['integrated_fc'][1]:.4f} fC")
    assert figures["q_fc"][0] == pytest.approx(figures["charge_fc"][0], rel=0.02)
    assert figures["dq1_fc"][0] == pytest.approx(figures["integrated_fc"][0], abs=0.01)
    assert figures["dq2_fc"][0] == pytest.approx(figures["integrated_fc"][1], abs=0.01)


@pytest.mark.parametrize("plant,shift1,shift2", [(dict(iplant1=1e-6), 1.1, 0),
                                                  (dict(iplant2=1e-6), -1.1, 0),
                                                  (dict(iplant3=1e-6), 0, 1.1)])
def test_charge_reads_planted_charge(plant, shift1, shift2):
    clean = run_deck(bench_deck(CHARGE_BENCH, [PLANTED], extra=planted()), "ch1_charge")
    faulty = run_deck(bench_deck(CHARGE_BENCH, [PLANTED], extra=planted(**plant)), "ch1_charge")
    moved1 = faulty["dq1_fc"][0] - clean["dq1_fc"][0]
    moved2 = faulty["dq2_fc"][0] - clean["dq2_fc"][0]
    print(f"  1.1 fC planted {plant}: dq1 moves {moved1:+.4f} fC, dq2 moves {moved2:+.4f} fC")

    # Allow 6 %, because the output's own junction and overlap capacitance (about 45 fF beside
    # the 1 pF load) takes its share of the planted charge
    assert moved1 == pytest.approx(shift1, rel=0.06, abs=0.01)
    assert moved2 == pytest.approx(shift2, rel=0.06, abs=0.01)
