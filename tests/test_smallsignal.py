"""Node equations and the crossover search against hand results"""

import math

import numpy as np
import pytest

from helpers import refused
from padim.smallsignal import Network, NetworkError, crossover, gain_margin


def poles_and_zeros(a0, poles, zeros=()):
    """A loop gain from its DC value, poles and zeros in rad/s (a negative zero in the right half-plane)"""
    def gain(frequencies):
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        value = np.full(s.shape, complex(a0))
        for pole in poles:
            value = value / (1 + s / pole)
        for zero in zeros:
            value = value * (1 + s / zero)
        return value
    return gain


def point(gm=0.0, gds=0.0, gmb=0.0, **charges):
    values = {"GM": gm, "GDS": gds, "GMB": gmb}
    for name in ("CGG", "CGD", "CGS", "CDG", "CDD", "CDS", "CSG", "CSD", "CSS", "CGDO", "CGSO", "CJD", "CJS"):
        values[name] = charges.get(name, 0.0)
    return values


# Crossover of known loops

def test_crossover_single_pole():
    a0, pole = 1000.0, 2 * math.pi * 1e3
    frequency, margin = crossover(poles_and_zeros(a0, [pole]))
    unity = pole * math.sqrt(a0 ** 2 - 1) / (2 * math.pi)
    exact = 90 + math.degrees(math.atan(1 / math.sqrt(a0 ** 2 - 1)))
    print(f"  a0 {a0:g}, pole 1 kHz: unity {frequency / 1e6:.6f} MHz against {unity / 1e6:.6f} MHz, "
          f"margin {margin:.5f} against {exact:.5f} deg")
    assert frequency == pytest.approx(unity, rel=1e-6)
    assert margin == pytest.approx(exact, abs=1e-4)


def test_crossover_on_second_pole():
    # a0 puts |H| = 1 exactly at the second pole
    first, second = 1e3, 1e7
    a0 = math.sqrt(2) * math.sqrt(1 + (second / first) ** 2)
    frequency, margin = crossover(poles_and_zeros(a0, [first, second]))
    exact = 45 + math.degrees(math.atan(first / second))
    assert frequency == pytest.approx(second / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(exact, abs=1e-4)


def test_crossover_past_180_degrees():
    # Three equal poles with the crossing where each lags 70 degrees, 210 in all
    pole = 1e5
    a0 = 1 / math.cos(math.radians(70)) ** 3
    frequency, margin = crossover(poles_and_zeros(a0, [pole, pole, pole]))
    assert frequency == pytest.approx(pole * math.tan(math.radians(70)) / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(-30, abs=1e-3)


def test_zero_in_either_half_plane():
    a0, poles, zero = 1e4, [1e3, 3e6], 2e7
    left_frequency, left = crossover(poles_and_zeros(a0, poles, [zero]))
    right_frequency, right = crossover(poles_and_zeros(a0, poles, [-zero]))
    plain_frequency, plain = crossover(poles_and_zeros(a0, poles))
    omega = 2 * math.pi * left_frequency
    lag = sum(math.degrees(math.atan(omega / pole)) for pole in poles)
    lead = math.degrees(math.atan(omega / zero))
    print(f"  left half-plane zero {left:.4f} deg, right {right:.4f} deg, by hand {180 - lag + lead:.4f} "
          f"and {180 - lag - lead:.4f} deg")
    assert right_frequency == pytest.approx(left_frequency, rel=1e-9)
    assert left == pytest.approx(180 - lag + lead, abs=1e-4)
    assert right == pytest.approx(180 - lag - lead, abs=1e-4)
    assert right < plain < left


def test_crossover_refuses_gain_below_unity():
    refused(NetworkError, lambda: crossover(poles_and_zeros(0.5, [1e3])), "never crosses unity")


def test_crossover_refuses_positive_feedback():
    refused(NetworkError, lambda: crossover(poles_and_zeros(-1e3, [1e3])), "not a negative feedback loop")


def test_crossover_refuses_gain_that_never_falls():
    refused(NetworkError, lambda: crossover(poles_and_zeros(1e3, [1e12])), "does not fall below unity")


# Node equations

def test_rc_divider():
    # 1 kOhm from the driven node to X, 1 nF from X to ground: a pole at 159.15 kHz
    network = Network(["IN", "X"], grounds=("GND",))
    network.admittance("IN", "X", conductance=1e-3)
    network.admittance("X", "GND", capacitance=1e-9)
    network.drive("IN")
    pole = 1 / (2 * math.pi * 1e3 * 1e-9)
    value = network.response(np.array([pole]), "X")[0]
    print(f"  at {pole:.2f} Hz: {abs(value):.6f} at {math.degrees(np.angle(value)):.4f} deg, by hand 0.707107 at -45")
    assert abs(value) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(value)) == pytest.approx(-45, abs=1e-7)


def test_common_source_gain_and_sense():
    # gm 100 uS into 1 MOhm with gds 1 uS: -gm / (gds + 1 uS) = -50 at DC
    network = Network(["G", "D"], grounds=("VSS",))
    network.device("D", "G", "VSS", point(gm=100e-6, gds=1e-6))
    network.admittance("D", "VSS", conductance=1e-6)
    network.drive("G")
    value = network.response(np.array([1.0]), "D")[0]
    assert value.real == pytest.approx(-50, rel=1e-9)


def test_source_follower_with_body_effect():
    # gm / (gm + gds + gmb + G) with the load G to ground
    gm, gds, gmb, load = 100e-6, 1e-6, 20e-6, 10e-6
    network = Network(["G", "S"], grounds=("VDD", "VSS"))
    network.device("VDD", "G", "S", point(gm=gm, gds=gds, gmb=gmb))
    network.admittance("S", "VSS", conductance=load)
    network.drive("G")
    value = network.response(np.array([1.0]), "S")[0]
    hand = gm / (gm + gds + gmb + load)
    print(f"  follower gain {value.real:.6f}, by hand {hand:.6f}")
    assert value.real == pytest.approx(hand, rel=1e-9)


def test_drain_gate_transcapacitance_is_a_feed_forward_zero():
    # A common-source stage with CDG and a load capacitance: H = -(gm + s CDG) / (G + s CL), whose
    # zero lies at gm / |CDG| in the right half-plane for the kit's negative CDG
    gm, load_g, load_c, cdg = 100e-6, 1e-6, 1e-12, -0.2e-12
    network = Network(["G", "D"], grounds=("VSS",))
    network.device("D", "G", "VSS", point(gm=gm, CDG=cdg))
    network.admittance("D", "VSS", conductance=load_g, capacitance=load_c)
    network.drive("G")
    frequency = gm / abs(cdg) / (2 * math.pi)
    s = 2j * math.pi * frequency
    hand = -(gm + s * cdg) / (load_g + s * load_c)
    value = network.response(np.array([frequency]), "D")[0]
    print(f"  at {frequency / 1e6:.3f} MHz: {value:.6g}, by hand {hand:.6g}")
    assert value == pytest.approx(hand, rel=1e-9)
    # The reciprocal CGD would load the gate, not the drain: with only CDG the gate draws nothing
    assert network.c[network.index["D"], network.index["G"]] == pytest.approx(cdg)


def test_unknown_node_is_refused():
    network = Network(["A"], grounds=("VSS",))
    refused(NetworkError, lambda: network.admittance("A", "NOWHERE", conductance=1.0), "NOWHERE")
    refused(NetworkError, lambda: network.drive("VSS"), "VSS")


def test_floating_node_is_refused():
    network = Network(["IN", "X"], grounds=("VSS",))
    network.admittance("IN", "VSS", conductance=1.0)
    network.drive("IN")
    refused(NetworkError, lambda: network.response(np.array([0.0]), "X"), "singular")


def test_undriven_network_is_refused():
    network = Network(["IN"], grounds=("VSS",))
    refused(NetworkError, lambda: network.response(np.array([1.0]), "IN"), "no node is driven")


# Devices in wells of their own

@pytest.mark.parametrize("own_well", [False, True])
def test_follower_body_effect_with_bulk_at_rail_or_source(own_well):
    """A source follower into a resistor: gm / (gm + gmb + gds + G) with its bulk at the rail, and
    gm / (gm + gds + G) with its bulk tied to its source"""
    gm, gmb, gds, load = 40e-6, 8e-6, 1e-6, 10e-6
    network = Network(["G", "S"], grounds=("VDD", "VSS"))
    network.device("VDD", "G", "S", point(gm, gds, gmb), bulk="S" if own_well else None)
    network.admittance("S", "VSS", conductance=load)
    network.drive("G")
    gain = network.response([1.0], "S")[0].real
    hand = gm / (gm + gds + load + (0.0 if own_well else gmb))
    print(f"  bulk at {'source' if own_well else 'rail'}: {gain:.6f} against {hand:.6f} by hand")
    assert gain == pytest.approx(hand, rel=1e-9)


def test_junctions_go_to_a_bulk_node():
    """With the bulk at the source, the source junction is shorted and the drain junction sits
    between drain and source"""
    network = Network(["D", "S"], grounds=("G", "VSS"))
    network.device("D", "G", "S", point(CJD=1e-12, CJS=5e-12), bulk="S")
    assert network.c[network.index["D"], network.index["D"]] == pytest.approx(1e-12)
    assert network.c[network.index["D"], network.index["S"]] == pytest.approx(-1e-12)
    assert network.c[network.index["S"], network.index["S"]] == pytest.approx(1e-12)


# Gain margin of known loops

def three_poles_margin(decibels, pole=2 * math.pi * 1e5):
    """Three equal poles put the phase at -180 degrees where each lags 60, at sqrt(3) times the pole,
    and |T| there is a0 / 8, so a0 = 8 / 10^(GM / 20)"""
    return 8 / 10 ** (decibels / 20), pole * math.sqrt(3) / (2 * math.pi)


@pytest.mark.parametrize("decibels", [9.9, 10.1, 4.7])
def test_gain_margin_three_poles(decibels):
    a0, crossing = three_poles_margin(decibels)
    pole = 2 * math.pi * 1e5
    frequency, margin = gain_margin(poles_and_zeros(a0, [pole, pole, pole]))
    row_met = margin >= 10
    print(f"  a0 {a0:.5f}, three poles at 100 kHz: phase crossover {frequency / 1e3:.4f} kHz against "
          f"{crossing / 1e3:.4f} by hand, gain margin {margin:.5f} dB against {decibels} by hand, "
          f"{'met' if row_met else 'miss'} against >= 10 dB")
    assert frequency == pytest.approx(crossing, rel=1e-6)
    assert margin == pytest.approx(decibels, abs=1e-5)
    assert row_met == (decibels >= 10)


def test_gain_margin_with_gain_above_unity_is_negative():
    # An unstable loop: |T| is 2 where the phase crosses -180 degrees
    a0, _ = three_poles_margin(-20 * math.log10(2))
    _, margin = gain_margin(poles_and_zeros(a0, [1e5, 1e5, 1e5]))
    print(f"  |T| = 2 at the phase crossover: gain margin {margin:.4f} dB")
    assert margin == pytest.approx(-6.0206, abs=1e-3)


def test_gain_margin_never_crossing_is_refused():
    # Two poles lag 180 degrees only at infinite frequency
    message = refused(NetworkError, lambda: gain_margin(poles_and_zeros(1e4, [1e3, 1e6])), "never crosses -180")
    assert "no gain margin" in message


def test_gain_margin_of_positive_feedback_is_refused():
    refused(NetworkError, lambda: gain_margin(poles_and_zeros(-10, [1e3, 1e3, 1e3])), "not a negative feedback")
