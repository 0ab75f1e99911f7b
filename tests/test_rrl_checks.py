"""Ripple-reduction loop: range, common mode under leakage, reset and the ripple by hand"""

import pytest

import rrl_bench as rb
from ngspice import CORE_CELLS, bench_deck, run_deck
from padim import rrl
from padim.table import TableCache

RANGE_NA = 450
LEAK = 5e-9
COMMON_MODE_MV = 50
RELEASE = "vrrl rrl_en 0 pwl(0 0 100u 0 100.001u {vdd})"


# Range

@pytest.mark.parametrize("corner", list(rb.CORNERS))
def test_range_with_both_cores_past_it(corner):
    """9 mV of opposite sign in the two cores asks each for more than its tail can give"""
    figures = rb.release(corner, offsets={"xa1": 9e-3, "xa2": -9e-3}, periods=10)
    first, second = figures["correction1_na"], figures["correction2_na"]
    print(f"  {corner}: corrections of the last three periods {rb.describe(first[-3:], 1)} and "
          f"{rb.describe(second[-3:], 1)} nA against at least {RANGE_NA} nA each")

    # A correction that still grows holds at least its last value, which must reach the range
    assert abs(first[-1]) >= abs(first[-2]) - 1 and abs(second[-1]) >= abs(second[-2]) - 1, "a correction falls back"
    assert min(abs(first[-1]), abs(second[-1])) >= RANGE_NA


# Common mode under leakage

# Listed misses: with the current in one core only the cores' ripples no longer cancel
ONE_CORE = ("the hold returns the 10 nA through S, so each input of that integrator sees a square wave of "
            "+/-10 nA; its triangle moves the correction by tens of nA in each phase, and the ripple stays "
            "at several mV peak to peak, 200 times the leakage at 125 C")
LEAK_CASES = [pytest.param(corner, cores, id=f"{corner}-{'-'.join(cores)}",
                           marks=[pytest.mark.xfail(strict=True, raises=AssertionError, reason=ONE_CORE)]
                           if cores == ("xa1",) else [])
              for corner in rb.CORNERS for cores in (("xa1", "xa2"), ("xa1",))]


@pytest.mark.parametrize("corner, cores", LEAK_CASES)
def test_common_mode_with_current_into_integrator_inputs(corner, cores):
    """5 nA into both inputs of the integrators of one or both cores, with 3 mV forced in core 1"""
    figures = rb.release(corner, offsets={"xa1": 3e-3}, leak=LEAK, leak_cores=cores)
    ripples = figures["ripple_pp_mv"]
    periods = rb.settling(ripples, 2 * rb.BUDGET_MV)
    moved = {name: max(abs(value) for value in figures[name])
             for name in ("input_cm1_mv", "input_cm2_mv", "output_cm1_mv", "output_cm2_mv")}
    print(f"  {corner}: {LEAK * 1e9:g} nA into every integrator input of {' and '.join(cores)}; common modes off "
          "VREF by at most " + ", ".join(f"{name} {value:.2f}" for name, value in moved.items())
          + f" mV; ripple {ripples[0]:.1f} to {ripples[-1]:.3f} mV p-p, within {rb.BUDGET_MV} mV peak from "
          f"period {periods}")
    assert max(moved.values()) <= COMMON_MODE_MV
    assert periods is not None and periods <= rb.SETTLE_PERIODS


# Reset

def reset_deck(corner, with_rrl=True, plant=None, force=None):
    """core_dc with RRL_EN low; without the RRL its correction pair's draw is two ideal sinks"""
    deck = bench_deck(rb.DC_BENCH, CORE_CELLS, corner=rb.CORNERS[corner])
    cells = []
    top = "core"
    core_edits = []
    if not with_rrl:
        core_edits.append((rb.RRL_LINE, "idrawa FA VSS dc 0.25u\nidrawb FB VSS dc 0.25u"))
    if plant is not None:
        cells.append(rb.copy_cell("rrl", "rrl_planted", [("XX1 FA OP XS VSS", f"vplant OPP OP dc {plant!r}\nXX1 FA OPP XS VSS")]))
        core_edits.append((rb.RRL_LINE, rb.RRL_LINE.replace(" rrl", " rrl_planted")))
    if force is not None:
        cells.append(rb.copy_cell("core_opamp", "core_opamp_forced", [(rb.PAIR_LINE, rb.PAIR_LINE.replace(" INN ", " INN_FORCED ")
                                                                       + f"\nvforce INN_FORCED INN dc {force!r}")]))
        core_edits.append((rb.OPAMP_LINE, rb.OPAMP_LINE.replace(" core_opamp", " core_opamp_forced")))
    if core_edits:
        cells.append(rb.copy_cell("core", "core_planted", core_edits))
        top = "core_planted"
    dut = "xdut inp out out ibias ph1 ph2 pm1 pm2 rrl_en vdd 0 core"
    assert deck.count(dut) == 1
    deck = deck.replace(dut, dut.replace(" core", f" {top}"))
    probes = ['let gm1_us = @m.xdut.xopamp.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6', 'echo "gm1_us = $&gm1_us"']
    if with_rrl:
        probes += ["let correction_na = (@m.xdut.xrrl.xx1.msky130_fd_pr__nfet_01v8_lvt[id]"
                   " - @m.xdut.xrrl.xx2.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9", 'echo "correction_na = $&correction_na"']
    deck = deck.replace("\n.endc", "\n" + "\n".join(probes) + "\n.endc")
    deck = deck.replace("\n.control", "\n" + "\n".join(cells) + "\n.control", 1)
    return deck


@pytest.mark.parametrize("corner", list(rb.CORNERS))
def test_reset_removes_the_correction(corner):
    """With RRL_EN low the offset equals the core's without the RRL, and a planted 2 mV at one
    correction device moves it as gm1 times that much at M1A's gate does"""
    plain = run_deck(reset_deck(corner), f"reset_{corner}")
    removed = run_deck(reset_deck(corner, with_rrl=False), f"removed_{corner}")
    planted = run_deck(reset_deck(corner, plant=2e-3), f"planted_{corner}")
    gm1 = plain["gm1_us"][0] * 1e-6
    equivalent = planted["correction_na"][0] * 1e-9 / gm1
    forced = run_deck(reset_deck(corner, with_rrl=False, force=equivalent), f"forced_{corner}")
    shift = planted["offset_mv"][0] - removed["offset_mv"][0]
    second = forced["offset_mv"][0] - removed["offset_mv"][0]
    print(f"  {corner}: reset correction {plain['correction_na'][0]:+.3f} nA; offset {plain['offset_mv'][0]:+.4f} mV "
          f"with the RRL, {removed['offset_mv'][0]:+.4f} mV without; 2 mV planted at XX1 gives "
          f"{planted['correction_na'][0]:+.2f} nA and moves the offset by {shift * 1e3:+.2f} uV, and "
          f"{equivalent * 1e3:+.4f} mV at M1A's gate moves it by {second * 1e3:+.2f} uV")
    assert abs(plain["correction_na"][0]) < 2.0
    assert abs(plain["offset_mv"][0] - removed["offset_mv"][0]) < 0.02
    assert shift / second == pytest.approx(1.0, abs=0.1)


def test_correction_pair_mismatch_over_samples():
    """The reset correction over 40 samples at tt, referred by gm1, against padim's term"""
    deck = bench_deck(rb.DC_BENCH, CORE_CELLS, corner=rb.CORNERS["tt"], seeds=40)
    probes = ['let gm1_us = @m.xdut.xopamp.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6', 'echo "gm1_us = $&gm1_us"',
              "let correction_na = (@m.xdut.xrrl.xx1.msky130_fd_pr__nfet_01v8_lvt[id]"
              " - @m.xdut.xrrl.xx2.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9", 'echo "correction_na = $&correction_na"']
    marker = 'echo "supply_ua = $&supply_ua"'
    assert deck.count(marker) == 1
    deck = deck.replace(marker, marker + "\n" + "\n".join(probes))
    figures = run_deck(deck, "reset_samples")
    referred = [current * 1e-9 / (gm * 1e-6) * 1e3 for current, gm in zip(figures["correction_na"], figures["gm1_us"])]
    assert len(referred) == 40
    mean = sum(referred) / len(referred)
    sigma = (sum((value - mean) ** 2 for value in referred) / (len(referred) - 1)) ** 0.5
    predicted = rrl.read_predictions(rb.ROOT / "sizing" / "rrl.toml")["tt"]["correction_mv"]
    print(f"  correction at reset over 40 samples, referred by gm1: mean {mean * 1e3:+.1f} uV, sigma "
          f"{sigma * 1e3:.1f} uV against padim's {predicted * 1e3:.1f} uV and the budget of 160 uV")
    assert sigma < 0.16
    assert sigma / predicted == pytest.approx(1.0, abs=0.25)


# Ripple by hand

@pytest.mark.parametrize("corner", list(rb.CORNERS))
def test_ripple_without_rrl_against_hand(corner, table_folder):
    """3 mV in core 1 with RRL_EN low: the triangle against gm1 Vos / (2 Cc fchop)"""
    figures = rb.release(corner, offsets={"xa1": 3e-3}, periods=4, edits=[(RELEASE, "vrrl rrl_en 0 0")])
    assert abs(figures["correction1_na"][-1]) < 0.01 * RANGE_NA, "the RRL corrects with RRL_EN low"
    values = TableCache(table_folder).passives().values(corner)
    cc = rb.core_cc(values)
    gm1 = rb.gm1_at(corner)
    hand = rb.hand_ripple(gm1, 3e-3, cc) * 1e3
    measured = figures["ripple_pp_mv"][-1]
    print(f"  {corner}: {measured:.1f} mV p-p in the fourth period; gm1 {gm1 * 1e6:.2f} uS, Cc {cc * 1e12:.3f} pF: "
          f"{hand:.1f} mV by hand, ratio {measured / hand:.3f}")
    assert 0.7 <= measured / hand <= 1.05
