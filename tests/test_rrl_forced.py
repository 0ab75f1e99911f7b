"""Ripple-reduction loop released on a forced core offset"""

import math

import pytest

import rrl_bench as rb
from padim import rrl

OFFSETS_MV = [0.0, 1.5, -1.5, 3.0, -3.0, 4.5]

# Listed misses: cases that fail and stay in
MISSES = {}
CASES = [pytest.param(corner, offset, id=f"{corner}-{offset:+.1f}mV",
                      marks=[pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[corner, offset])]
                      if (corner, offset) in MISSES else [])
         for corner in rb.CORNERS for offset in OFFSETS_MV]


def common_share(first, second, target, last=10):
    """The common-mode correction's own loop gain a period and its periods to 1 %

    The two cores' corrections have a common part, (first + second) / 2, that moves toward target at
    the follower's far lower loop gain; its gain is the mean share of the remaining distance that one
    period removes over the last periods.
    """
    common = [(one + two) / 2 for one, two in zip(first, second)]
    shares = [(after - before) / (target - before) for before, after in zip(common[-last - 1:-1], common[-last:])
              if abs(target - before) > 0]
    if not shares:
        raise ValueError("the common-mode correction has no distance left to its target")
    gain = sum(shares) / len(shares)
    periods = math.log(0.01) / math.log(1.0 - gain) if 0 < gain < 1 else math.inf
    return common[-1], gain, periods


@pytest.mark.parametrize("corner, offset_mv", CASES)
def test_release_on_forced_offset(corner, offset_mv):
    figures = rb.release(corner, offsets={"xa1": offset_mv * 1e-3})
    ripples = figures["ripple_pp_mv"]
    budget_pp = 2 * rb.BUDGET_MV
    periods = rb.settling(ripples, budget_pp)
    first, second = figures["correction1_na"][-1], figures["correction2_na"][-1]
    gm1 = rb.gm1_at(corner)
    target = -gm1 * offset_mv * 1e-3 / 2 * 1e9
    common, cm_gain, cm_periods = (common_share(figures["correction1_na"], figures["correction2_na"], target)
                                   if offset_mv else (0.0, 0.0, 0.0))
    print(f"  {corner} {offset_mv:+.1f} mV in core 1: differential ripple {ripples[0]:.2f} mV p-p in the first "
          f"period, {ripples[-1]:.3f} mV p-p in the last ({len(ripples)}); within {rb.BUDGET_MV} mV peak from "
          f"period {periods}; corrections {first:+.1f} and {second:+.1f} nA (difference {first - second:+.1f}); "
          f"common-mode ripple {figures['common_pp_mv'][0]:.2f} to {figures['common_pp_mv'][-1]:.2f} mV p-p; "
          f"common-mode correction {common:+.1f} nA against {target:+.1f} nA, its own gain {cm_gain:.4f} a "
          f"period, so 1 % after about {cm_periods:.0f} periods ({cm_periods / rb.FCHOP * 1e3:.0f} ms)")
    if offset_mv == 0.0:
        assert periods == 0, f"the ripple with no forced offset exceeds {budget_pp} mV p-p"
        return

    # Loop gain a period while the ripple stands far above its floor
    gains = rb.loop_gains(ripples)
    print(f"  k a period: {rb.describe(gains)}")
    assert periods is not None and periods <= rb.SETTLE_PERIODS, f"not settled within {rb.SETTLE_PERIODS} periods"
    assert rb.K_WINDOW[0] <= min(gains) and max(gains) <= rb.K_WINDOW[1]

    # Compare the first period's k with padim's k_start where the correction stays small, so that
    # Gm stays near its value at balance; k_start leaves out the amplifier's differential loop at
    # the chop frequency, which lowers the sensed triangle by 0.76 to 0.85
    if abs(offset_mv) <= 1.5:
        predicted = rrl.read_predictions(rb.ROOT / "sizing" / "rrl.toml")[corner]["k_start"]
        print(f"  k of the first period {gains[0]:.3f} against padim's k_start {predicted:.3f}, ratio "
              f"{gains[0] / predicted:.3f}")
        assert gains[0] / predicted == pytest.approx(1.0, abs=0.25)

    # Compare the corrections' difference with gm1 times the offset, gm1 from an op run; M1A at FA
    # draws more for a positive offset, so XX1 must draw less
    hand = -gm1 * offset_mv * 1e-3
    difference = (first - second) * 1e-9
    print(f"  gm1 {gm1 * 1e6:.2f} uS times the offset is {hand * 1e9:+.1f} nA, ratio {difference / hand:.4f}")
    assert difference / hand == pytest.approx(1.0, abs=0.1)



@pytest.mark.parametrize("corner", list(rb.CORNERS))
def test_release_on_differential_offset(corner):
    """3 mV of opposite sign in the two cores: each core corrects its whole offset in differential mode,
    where the correction pair's Gm falls most"""
    figures = rb.release(corner, offsets={"xa1": 3e-3, "xa2": -3e-3})
    ripples = figures["ripple_pp_mv"]
    periods = rb.settling(ripples, 2 * rb.BUDGET_MV)
    gains = rb.loop_gains(ripples)
    first, second = figures["correction1_na"][-1], figures["correction2_na"][-1]
    gm1 = rb.gm1_at(corner)
    print(f"  {corner} +/-3 mV: differential ripple {ripples[0]:.1f} to {ripples[-1]:.3f} mV p-p, within "
          f"{rb.BUDGET_MV} mV peak from period {periods}; k {rb.describe(gains)}; corrections {first:+.1f} and "
          f"{second:+.1f} nA against gm1 times 3 mV, {gm1 * 3e-3 * 1e9:.1f} nA")
    assert periods is not None and periods <= rb.SETTLE_PERIODS
    assert rb.K_WINDOW[0] <= min(gains) and max(gains) <= rb.K_WINDOW[1]
    assert (first - second) / (-2 * gm1 * 3e-3 * 1e9) == pytest.approx(1.0, abs=0.1)
