"""Amplifier transient: gain, offset and CMRR against hand values"""

import functools

import pytest

from ngspice import AMPLIFIER_CELLS as CELLS
from ngspice import CORE_CELLS, ROOT, SpiceError, bench_deck, run_deck
from padim.spec import Row

TRAN_BENCH = ROOT / "benches" / "ia_tran.sp"
AC_BENCH = ROOT / "benches" / "core_ac.sp"

# The bridge as the bench writes it
BRIDGE = ("ep bridge_p 0 value={v(cm) + v(diff) / 2}", "en bridge_n 0 value={v(cm) - v(diff) / 2}",
          "rp bridge_p inp 175", "rn bridge_n inn 175")


def tran_deck(replace=()):
    deck = bench_deck(TRAN_BENCH, CELLS).replace("$ROOT", str(ROOT))
    for old, new in replace:
        assert deck.count(old) == 1, old
        deck = deck.replace(old, new)
    return deck


def wheatstone(imbalance, side):
    """Four 350 Ohm gauges on an excitation of twice the common mode; one gauge to ground is
    (1 + imbalance) times the others, and the differential plateaus ride on in series"""
    low_p = 350 * (1 + imbalance) if side == "p" else 350
    low_n = 350 * (1 + imbalance) if side == "n" else 350
    return [(BRIDGE[0], "eexc excitation 0 value={2 * v(cm)}\nr1 excitation bridge_p 350\n"
                        f"r2 bridge_p 0 {low_p!r}\nr3 excitation bridge_n 350\nr4 bridge_n 0 {low_n!r}"),
            (BRIDGE[1], ""),
            (BRIDGE[2], "ep inp bridge_p value={v(diff) / 2}"),
            (BRIDGE[3], "en inn bridge_n value={-v(diff) / 2}")]


# Gain against 1 + 2 R2 / Rg and the core's loop gain

@functools.lru_cache(maxsize=None)
def plain_run():
    """The bench as it stands, run once for every test of this file that reads it"""
    return run_deck(tran_deck(), "ia_tran")


def test_gain_against_resistor_ratio_and_loop_gain():
    figures = plain_run()
    core = run_deck(bench_deck(AC_BENCH, CORE_CELLS), "core_ac")
    loop = 10 ** (core["dc_gain_db"][0] / 20)

    # Twelve units in series on each side over ten in parallel
    ideal = 1 + 2 * 12 * 10
    hand = ideal / (1 + ideal / loop)
    gain = figures["gain"][0]
    print(f"  gain {gain:.4f} from the plateaus; 1 + 2 R2 / Rg = {ideal}, core loop gain {loop:.4g} "
          f"({core['dc_gain_db'][0]:.2f} dB): {hand:.4f} by hand, ratio {gain / hand:.5f}; settled "
          f"{figures['settled_plus_ppm'][0]:.1f} and {figures['settled_minus_ppm'][0]:.1f} ppm")
    assert gain == pytest.approx(hand, rel=0.005)
    assert figures["settled_plus_ppm"][0] < 100 and figures["settled_minus_ppm"][0] < 100


# Offset against a planted input offset

@pytest.mark.parametrize("planted_uv", [50.0, -50.0])
def test_offset_reads_planted_input_offset(planted_uv):
    plain = plain_run()["offset_uv"][0]
    shifted = run_deck(tran_deck([(BRIDGE[2], f"vplant plant bridge_p dc {planted_uv * 1e-6!r}\nrp plant inp 175")]),
                       "ia_tran_planted")["offset_uv"][0]
    print(f"  {planted_uv:+g} uV in series with INP: offset {plain:+.4f} uV without, {shifted:+.4f} uV with it")
    assert shifted - plain == pytest.approx(planted_uv, rel=0.01)


# CMRR against a planted gauge imbalance

@pytest.mark.parametrize("decibels, side", [(99.9, "p"), (100.1, "n")])
def test_cmrr_reads_planted_gauge_imbalance(decibels, side):
    """A gauge to ground of 1 + e times the others gives the bridge a differential output of
    excitation e / (2 (2 + e)) and a common mode of excitation (4 + 3 e) / (4 (2 + e)), so a step
    of the excitation moves them in the ratio (4 + 3 e) / (2 e), which is the CMRR"""
    ratio = 10 ** (decibels / 20)
    imbalance = 4 / (2 * ratio - 3)
    figures = run_deck(tran_deck(wheatstone(imbalance, side)), "ia_tran_bridge")
    row = Row("cmrr", minimum=100, unit="dB")
    measured = figures["cmrr_db"][0]
    print(f"  gauge on the {side} side {imbalance:.4e} high: CMRR {measured:.3f} dB against {decibels} dB by hand, "
          f"{'met' if row.judge(measured) else 'miss'} against {row.limit}")
    assert measured == pytest.approx(decibels, abs=0.05)
    assert row.judge(measured) == (decibels > 100)


def test_ia_tran_without_its_cell_fails():
    deck = bench_deck(TRAN_BENCH, CELLS[:-1]).replace("$ROOT", str(ROOT))
    with pytest.raises(SpiceError) as caught:
        run_deck(deck, "ia_tran_no_cell")
    print(f"  SpiceError: {caught.value}")
    assert "chopper_ia" in str(caught.value)
