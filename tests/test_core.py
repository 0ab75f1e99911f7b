"""Core schematic: sizes, chopping of every first-stage device, and its two benches"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from ngspice import CORE_CELLS as CELLS
from ngspice import NETLIST, ROOT, SpiceError, bench_deck, run_deck
from padim import verify

AC_BENCH = ROOT / "benches" / "core_ac.sp"
DC_BENCH = ROOT / "benches" / "core_dc.sp"
SIZES = tomllib.loads((ROOT / "sizing" / "provisional.toml").read_text())

# Phase 1 as the benches hold it, and phase 2
PHASE_1 = ("vph1 ph1 0 {vdd}", "vph2 ph2 0 0", "vpm1 pm1 0 {vdd}", "vpm2 pm2 0 0")
PHASE_2 = ("vph1 ph1 0 0", "vph2 ph2 0 {vdd}", "vpm1 pm1 0 0", "vpm2 pm2 0 {vdd}")


def device_values(line):
    return dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))


def in_phase(text, phase):
    for old, new in zip(PHASE_1, phase):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def shifted_opamp(folder, device, shift_mv):
    """A copy of core_opamp with a DC source in series with one device's gate"""
    lines = (NETLIST / "core_opamp.spice").read_text().splitlines()
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].upper() == f"X{device}":
            gate = words[2]
            words[2] = f"{gate}_shifted"
            out.append(f"vshift {gate}_shifted {gate} dc {shift_mv * 1e-3:g}")
            line = " ".join(words)
        elif words and words[0] == "xpair" and device in ("M1A", "M1B"):
            index = 3 if device == "M1A" else 4
            gate = words[index]
            words[index] = f"{gate}_shifted"
            out.append(f"vshift {gate}_shifted {gate} dc {shift_mv * 1e-3:g}")
            line = " ".join(words)
        out.append(line)
    assert sum(line.startswith("vshift") for line in out) == 1, device
    path = Path(folder) / f"core_opamp_{device}.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def offset(folder, phase, device=None, shift_mv=0.0, section="tt", temp=27):
    cells = list(CELLS)
    if device:
        cells = [shifted_opamp(folder, device, shift_mv) if cell.stem == "core_opamp" else cell for cell in cells]
    deck = bench_deck(DC_BENCH, cells, section=section, temp=temp)
    return run_deck(in_phase(deck, phase), "core_dc")["offset_mv"][0]


# Schematic against the sizes

def test_schematic_matches_sizes():
    core = (NETLIST / "core.spice").read_text().splitlines()
    print(f"  core: {' '.join(line for line in core if line.startswith('xch2'))}")
    assert sum(line.startswith("xch2 ") and line.endswith(" output_chopper") for line in core) == 1
    assert not any(line.startswith(("XS", "XI")) for line in core)

    # Switches and inverters of the output_chopper cell
    lines = (NETLIST / "output_chopper.spice").read_text().splitlines()
    switches = [line for line in lines if line.startswith("XS")]
    inverters = [line for line in lines if line.startswith("XI")]
    chopper, inverter = SIZES["output_chopper"], SIZES["phase_inverter"]
    print(f"  {len(switches)} switches of CH2, {len(inverters)} inverter devices")
    assert len(switches) == 4 and len(inverters) == 4
    for line in switches:
        values = device_values(line)
        assert chopper["device"] in line
        assert float(values["W"]) == chopper["finger_w"] and float(values["L"]) == chopper["l"]
        assert int(values["m"]) == int(values["mult"]) == chopper["fingers"]
    for line in inverters:
        values = device_values(line)
        kind = "pfet" if "pfet" in line else "nfet"
        assert inverter[kind] in line
        assert float(values["W"]) == inverter[f"{kind}_w"] and float(values["L"]) == inverter[f"{kind}_l"]


# Chopping of the first stage

@pytest.mark.parametrize("device", ["M1B", "M3B", "M4B", "M5B", "M6B"])
def test_first_stage_device_is_chopped(tmp_path, device):
    """1 mV at one gate moves the offset by equal and opposite amounts in the two phases"""
    plain = {phase: offset(tmp_path, phase) for phase in (PHASE_1, PHASE_2)}
    moved = {phase: offset(tmp_path, phase, device, 1.0) - plain[phase] for phase in (PHASE_1, PHASE_2)}
    first, second = moved[PHASE_1], moved[PHASE_2]
    residue = (first + second) / 2
    print(f"  {device}: 1 mV at its gate moves the offset by {first * 1e3:+.3f} uV in phase 1 and "
          f"{second * 1e3:+.3f} uV in phase 2; the chopped residue is {residue * 1e3:+.4f} uV")
    assert first * second < 0
    assert abs(residue) <= 0.02 * max(abs(first), abs(second))


def test_second_stage_is_not_chopped(tmp_path):
    """M7 lies after CH2, so its shift keeps its sign in both phases (referred through A1)"""
    plain = {phase: offset(tmp_path, phase) for phase in (PHASE_1, PHASE_2)}
    moved = {phase: offset(tmp_path, phase, "M7", 10.0) - plain[phase] for phase in (PHASE_1, PHASE_2)}
    print(f"  M7: 10 mV at its gate moves the offset by {moved[PHASE_1] * 1e3:+.4f} uV in phase 1 and "
          f"{moved[PHASE_2] * 1e3:+.4f} uV in phase 2")
    assert moved[PHASE_1] * moved[PHASE_2] > 0


# Offset bench

@pytest.mark.parametrize("shift_mv", [1.0, -1.0])
def test_core_dc_reads_planted_offset(tmp_path, shift_mv):
    plain = offset(tmp_path, PHASE_1)
    planted = offset(tmp_path, PHASE_1, "M1B", shift_mv)
    print(f"  {shift_mv:+g} mV in series with M1B's gate: offset {plain:+.4f} mV without, {planted:+.4f} mV with it")
    assert planted - plain == pytest.approx(shift_mv, rel=0.01)


def test_core_dc_without_its_cell_fails():
    deck = bench_deck(DC_BENCH, [cell for cell in CELLS if cell.stem != "core"])
    with pytest.raises(SpiceError) as caught:
        run_deck(deck, "core_dc_no_core")
    print(f"  SpiceError: {caught.value}")


# Margin bench against a second reading of its own AC run

@pytest.mark.parametrize("cload", ["0.5p", "3p"])
def test_core_ac_against_loop_figures(tmp_path, cload):
    deck = bench_deck(AC_BENCH, CELLS, extra=[f".param cload={cload}"])
    deck = deck.replace(".param cload=3p rload=500k", ".param rload=500k")
    raw = tmp_path / "loop.raw"
    step = "let loop_deg = 180 / pi * cph(loop)"
    assert deck.count(step) == 1
    deck = deck.replace(step, f"{step}\nwrite {raw} loop")
    printed = run_deck(deck, "core_ac")
    frequency, traces = verify.read_trace(raw, ["loop"])
    figures = verify.loop_figures(frequency, traces["loop"])
    gain_db = 20 * math.log10(figures["dc_gain"])
    print(f"  {cload}: DC gain {printed['dc_gain_db'][0]:.3f} dB printed, {gain_db:.3f} dB read again; phase margin "
          f"{printed['pm_deg'][0]:.3f} and {figures['pm_deg']:.3f} deg; gain margin {printed['gm_db'][0]:.3f} and "
          f"{figures['gain_margin_db']:.3f} dB")
    assert printed["dc_gain_db"][0] == pytest.approx(gain_db, abs=0.01)
    assert printed["pm_deg"][0] == pytest.approx(figures["pm_deg"], abs=0.3)
    assert printed["gm_db"][0] == pytest.approx(figures["gain_margin_db"], abs=0.1)
