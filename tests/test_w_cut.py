"""One input device's width cut by 30 % on the amplifier's schematic"""

import functools

import pytest

import rrl_bench as rb

CUT_WIDTH = 3.5          # um of a 5 um finger
GAIN = 240               # the amplifier's gain, within 0.3 % at every corner
OFFSET_ROW_UV = 20
EDGE_MV = 100            # an output within this much of a rail is clipped

# Listed misses: the cut is caught by neither clipping nor the chopped offset at these corners
NOT_CLIPPED = ("the RRL takes out up to its range and the rest leaves a triangle of about 0.15 V a side "
               "around the common mode, so neither output reaches a rail once the start has settled")
NOT_CAUGHT = ("the chopper removes the static offset that the RRL leaves, so the chopped offset stays "
              "within the 20 uV row; the test prints it")
OFFSET_MISSES = ("tt", "ss_hot", "ff_cold", "ff_hot", "sf_cold")


@functools.lru_cache(maxsize=None)
def cut_run(corner):
    """The release bench with M1A of core 1 cut; the chopped offset over the last two periods"""
    figures = rb.release(corner, cut_width=CUT_WIDTH)
    offset_uv = sum(figures["output_mv"][-2:]) / 2 / GAIN * 1e3
    ripple_mv = figures["ripple_pp_mv"][-1] / 2
    high, low = max(figures["high_v"][-5:]), min(figures["low_v"][-5:])
    print(f"  {corner}: chopped offset {offset_uv:+.1f} uV against +/-{OFFSET_ROW_UV} uV; ripple "
          f"{ripple_mv:.1f} mV (half its peak to peak) against {rb.BUDGET_MV} mV; outputs from {low:.3f} to "
          f"{high:.3f} V over the last five periods")
    return offset_uv, ripple_mv, low, high


def corner_cases(misses, reason):
    return [pytest.param(corner, marks=[pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)]
                         if corner in misses else []) for corner in rb.CORNERS]


@pytest.mark.parametrize("corner", corner_cases(OFFSET_MISSES, NOT_CAUGHT))
def test_w_cut_fails_the_chopped_offset(corner):
    """M1A of core 1 with 3.5 um fingers: about 12 mV, past the RRL's range"""
    offset_uv, _, _, _ = cut_run(corner)
    assert abs(offset_uv) > OFFSET_ROW_UV, "the chopped offset row would not catch the cut"


@pytest.mark.parametrize("corner", corner_cases(tuple(rb.CORNERS), NOT_CLIPPED))
def test_w_cut_clips_an_output(corner):
    _, _, low, high = cut_run(corner)
    assert high > 1.2 - EDGE_MV * 1e-3 or low < EDGE_MV * 1e-3, f"neither output comes within {EDGE_MV} mV of a rail"


@pytest.mark.parametrize("corner", list(rb.CORNERS))
def test_w_cut_fails_the_ripple(corner):
    _, ripple_mv, _, _ = cut_run(corner)
    assert ripple_mv > rb.BUDGET_MV
