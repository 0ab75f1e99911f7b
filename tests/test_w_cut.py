"""One input device's width cut by 30 % on the amplifier's schematic"""

import functools

import pytest

import rrl_bench as rb
from ngspice import run_deck

CUT_WIDTH = 3.5          # um of a 5 um finger
OFFSET_ROW_UV = 20
EDGE_MV = 100            # an output within this much of a rail is clipped

# Extremes of both outputs over the zero plateau, added to the bench's measures
EXTREMES = ("meas tran supply avg isup from=360u to=400u",
            "meas tran supply avg isup from=360u to=400u\n"
            "meas tran outp_high max v(outp) from=300u to=400u\nmeas tran outp_low min v(outp) from=300u to=400u\n"
            "meas tran outn_high max v(outn) from=300u to=400u\nmeas tran outn_low min v(outn) from=300u to=400u\n"
            'echo "outp_high = $&outp_high"\necho "outp_low = $&outp_low"\n'
            'echo "outn_high = $&outn_high"\necho "outn_low = $&outn_low"')


# Listed misses: the cut is caught by neither clipping nor the chopped offset at these corners
NOT_CLIPPED = ("the RRL takes out up to its range and the rest leaves a triangle of about 0.15 V a side "
               "around the common mode, so neither output reaches a rail once the start has settled")
NOT_CAUGHT = ("the chopper removes the static offset that the RRL leaves, so the chopped offset stays "
              "within the 20 uV row; the test prints it")
OFFSET_MISSES = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold")


@functools.lru_cache(maxsize=None)
def cut_run(corner):
    cells, top = rb.variant(cut_width=CUT_WIDTH)
    figures = run_deck(rb.planted_deck(rb.TRAN_BENCH, corner, cells, top, [EXTREMES]), f"w_cut_{corner}")
    high = max(figures["outp_high"][0], figures["outn_high"][0])
    low = min(figures["outp_low"][0], figures["outn_low"][0])
    print(f"  {corner}: chopped offset {figures['offset_uv'][0]:+.1f} uV against +/-{OFFSET_ROW_UV} uV; ripple "
          f"{figures['ripple_mv'][0]:.1f} mV against {rb.BUDGET_MV} mV; outputs from {low:.3f} to {high:.3f} V "
          f"over 300 to 400 us; gain {figures['gain'][0]:.2f}")
    return figures, low, high


def corner_cases(misses, reason):
    return [pytest.param(corner, marks=[pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)]
                         if corner in misses else []) for corner in rb.CORNERS]


@pytest.mark.parametrize("corner", corner_cases(OFFSET_MISSES, NOT_CAUGHT))
def test_w_cut_fails_the_chopped_offset(corner):
    """M1A of core 1 with 3.5 um fingers: about 10 to 17 mV, past the RRL's range"""
    figures, _, _ = cut_run(corner)
    assert abs(figures["offset_uv"][0]) > OFFSET_ROW_UV, "the chopped offset row would not catch the cut"


@pytest.mark.parametrize("corner", corner_cases(tuple(rb.CORNERS), NOT_CLIPPED))
def test_w_cut_clips_an_output(corner):
    _, low, high = cut_run(corner)
    assert high > 1.2 - EDGE_MV * 1e-3 or low < EDGE_MV * 1e-3, f"neither output comes within {EDGE_MV} mV of a rail"


@pytest.mark.parametrize("corner", list(rb.CORNERS))
def test_w_cut_fails_the_ripple(corner):
    figures, _, _ = cut_run(corner)
    assert figures["ripple_mv"][0] > rb.BUDGET_MV
