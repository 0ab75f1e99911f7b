# Matching check tests

import random
import sys
from pathlib import Path

import pytest

from helpers import run

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "matching.py"
GENERATOR = ROOT / "tests" / "cases" / "matching_cases.py"

PAIR_OPTIONS = ["--cell", "input_pair", "--pair", "G1", "G2"]
ARRAY_OPTIONS = ["--cell", "feedback_array", "--series", "R2A", "OUT1", "FB1", "--series", "R2B", "OUT2", "FB2",
                 "--parallel", "Rg", "FB1", "FB2"]
OPTIONS = {"centroid": PAIR_OPTIONS, "dummies": PAIR_OPTIONS, "interdigitation": ARRAY_OPTIONS}
GOOD_CASES = {"centroid": "pair_good", "dummies": "pair_good", "interdigitation": "array_good"}

# Pair geometry of the generator, in um
FINGER_PITCH = 1.0
GATE_L = 0.5
GATE_W = 1.0
ROW_PITCH = 5.0
FINGERS_PER_DEVICE = 4
FINGERS_PER_ROW = 2

# Fingers 1 to 4 of both rows hold G1 and G2, so both centroids start from here
PAIR_X = sum(k * FINGER_PITCH + GATE_L / 2 for k in range(1, 5)) / 4
PAIR_Y = (GATE_W / 2 + ROW_PITCH + GATE_W / 2) / 2

# Array geometry, in um
UNIT_PITCH = 2.0
UNIT_W = 0.7


def run_check(check, gds, options=None):
    result = run([sys.executable, CHECK, check, gds] + (OPTIONS[check] if options is None else options))
    lines = result.stdout.strip().splitlines()
    return result.returncode, lines[-1] if lines else "", result.stdout


def unit_x(places):
    """Centroid in um of array units of equal size at the given places"""
    return sum(i * UNIT_PITCH + UNIT_W / 2 for i in places) / len(places)


def assert_fails(check, last, reasons):
    assert last.startswith(check + ": FAIL"), last
    for reason in reasons:
        assert reason in last, reason


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matching_cases")
    result = run([sys.executable, GENERATOR, folder])
    assert result.returncode == 0, "case generator failed"
    return folder


# Good layouts
def test_good_pair_passes_centroid(cases):
    code, last, output = run_check("centroid", cases / "pair_good.gds")
    assert code == 0
    assert last.startswith("centroid: PASS")
    assert "G1 and G2 of input_pair share one centroid within 0.0000 um in x and 0.0000 um in y over 2 rows" in last

    # Check that every gate is named by the label on its met1 strap
    assert "row 1 at y = 0.000 um: 6 gates, d1221d" in output
    assert "row 2 at y = 5.000 um: 6 gates, d2112d" in output
    assert "device G1: 4 fingers, 2.000 um2 of gate, centroid (%.4f, %.4f) um" % (PAIR_X, PAIR_Y) in output


def test_good_pair_passes_dummies(cases):
    code, last, _ = run_check("dummies", cases / "pair_good.gds")
    assert code == 0
    assert last.startswith("dummies: PASS")
    assert "every one of 2 rows of input_pair ends in a dummy finger at each end, tied to TAIL" in last


def test_good_array_passes(cases):
    code, last, output = run_check("interdigitation", cases / "array_good.gds")
    assert code == 0
    assert last.startswith("interdigitation: PASS")
    assert "1 row of feedback_array: Rg, R2A, R2B share one centroid" in last

    # Check that the chains and the parallel group are traced through the met1 tracks
    assert "group Rg: 4 units in parallel between FB1 and FB2" in output
    assert "group R2A: 4 units in series from OUT1 to FB1" in output
    assert "group R2B: 4 units in series from OUT2 to FB2" in output
    assert "row 1 at y = 0.000 um: 14 units, DABGABGGBAGBAD" in output


# Pair centroid
def test_centroid_just_inside_passes(cases):
    # Move one of four G1 fingers by 0.196 um
    offset = 0.196 / FINGERS_PER_DEVICE
    code, last, _ = run_check("centroid", cases / "pair_centroid_inside.gds")
    assert code == 0
    assert last.startswith("centroid: PASS")
    assert "within %.4f um in x and 0.0000 um in y" % offset in last
    assert "%.4f" % offset == "0.0490"


def test_centroid_just_past_fails(cases):
    # Move one of four G1 fingers by 0.204 um, which is one of two in row 1
    offset = 0.204 / FINGERS_PER_DEVICE
    row_spread = 0.204 / FINGERS_PER_ROW
    code, last, _ = run_check("centroid", cases / "pair_centroid_past.gds")
    assert code != 0
    assert_fails("centroid", last, [
        "cell input_pair: the centroid of G2 lies %.4f um from that of G1 in x" % offset,
        "(G1 at x = %.4f um, G2 at %.4f um; tolerance 0.050 um)" % (PAIR_X + offset, PAIR_X),
        "row 1 is worst, with the two devices %.4f um apart in x" % row_spread,
    ])
    assert "%.4f" % offset == "0.0510"


# Unequal offsets in x and y, with the larger one from G1 each time
OFFSETS = {
    # Move one G1 finger 0.4 um in x and raise both G2 fingers of row 1 by 0.12 um
    "pair_offset_x_over_y": {"larger": "x",
                             "G1": (PAIR_X + 0.4 / FINGERS_PER_DEVICE, PAIR_Y),
                             "G2": (PAIR_X, PAIR_Y + 0.12 * FINGERS_PER_ROW / FINGERS_PER_DEVICE)},
    # Move one G2 finger 0.16 um in x and raise both G1 fingers of row 2 by 0.3 um
    "pair_offset_y_over_x": {"larger": "y",
                             "G1": (PAIR_X, PAIR_Y + 0.3 * FINGERS_PER_ROW / FINGERS_PER_DEVICE),
                             "G2": (PAIR_X + 0.16 / FINGERS_PER_DEVICE, PAIR_Y)},
}


@pytest.mark.parametrize("name", sorted(OFFSETS))
def test_larger_offset_is_reported(cases, name):
    case = OFFSETS[name]
    axis = case["larger"]
    index = "xy".index(axis)
    offset = abs(case["G2"][index] - case["G1"][index])
    smaller = abs(case["G2"][1 - index] - case["G1"][1 - index])
    assert 0 < smaller < offset
    code, last, output = run_check("centroid", cases / (name + ".gds"))
    assert code != 0
    assert_fails("centroid", last, [
        "the centroid of G2 lies %.4f um from that of G1 in %s" % (offset, axis),
        "(G1 at %s = %.4f um, G2 at %.4f um;" % (axis, case["G1"][index], case["G2"][index]),
    ])

    # Check that the smaller offset was drawn too
    for device in ("G1", "G2"):
        x, y = case[device]
        assert "device %s: 4 fingers, 2.000 um2 of gate, centroid (%.4f, %.4f) um" % (device, x, y) in output


def test_y_offset_names_its_row(cases):
    code, last, _ = run_check("centroid", cases / "pair_offset_y_over_x.gds")
    assert code != 0
    assert_fails("centroid", last, ["in y", "row 2 is worst"])


# Gate area per row
def test_area_just_inside_passes(cases):
    # Lengthen one G2 finger of row 2 from 0.500 to 0.501 um
    g1, g2 = 2 * GATE_L * GATE_W, (2 * GATE_L + 0.001) * GATE_W
    assert (g2 - g1) / g2 < 0.001
    code, last, _ = run_check("centroid", cases / "pair_area_inside.gds")
    assert code == 0
    assert last.startswith("centroid: PASS")


def test_area_just_past_fails(cases):
    # Draw every finger 0.499 um long but one G2 finger of row 2 at 0.500 um
    g1, g2 = 2 * 0.499 * GATE_W, (0.499 + 0.500) * GATE_W
    assert (g2 - g1) / g2 > 0.001
    code, last, _ = run_check("centroid", cases / "pair_area_past.gds")
    assert code != 0
    assert_fails("centroid", last, [
        "cell input_pair, row 2: gate area of G1 is %.3f um2 in 2 fingers and of G2 %.3f um2 in 2 fingers" % (g1, g2),
    ])


def test_area_message_on_fine_grid(cases):
    g1, g2 = 2 * 0.499 * GATE_W, (0.499 + 0.500) * GATE_W
    code, last, _ = run_check("centroid", cases / "pair_area_past_fine_dbu.gds")
    assert code != 0
    assert_fails("centroid", last, ["gate area of G1 is %.3f um2 in 2 fingers and of G2 %.3f um2" % (g1, g2)])


# Dummy fingers
PAIR_DUMMIES = {
    "pair_dummy_left_missing": [
        "cell input_pair, row 2: no dummy finger at the left end",
        "gate at x = %.3f um (device G2)" % (1 * FINGER_PITCH + GATE_L / 2)],
    "pair_dummy_right_missing": [
        "cell input_pair, row 1: no dummy finger at the right end",
        "gate at x = %.3f um (device G1)" % (4 * FINGER_PITCH + GATE_L / 2)],
    "pair_dummy_untied": [
        "cell input_pair, row 2: the dummy finger at the right end is not tied off",
        "gate at x = %.3f um (gate net unlabelled)" % (5 * FINGER_PITCH + GATE_L / 2)],
}


@pytest.mark.parametrize("name", sorted(PAIR_DUMMIES))
def test_pair_without_dummy_fails(cases, name):
    code, last, _ = run_check("dummies", cases / (name + ".gds"))
    assert code != 0
    assert_fails("dummies", last, PAIR_DUMMIES[name])


# Array centroids, by the places of the two groups furthest apart after the swap
SWAPS = {
    "array_swap_a_g": ("R2A", [1, 3, 9, 12], "Rg", [4, 6, 7, 10]),
    "array_swap_b_g": ("R2B", [2, 6, 8, 11], "Rg", [3, 5, 7, 10]),
    "array_swap_a_b": ("R2A", [2, 4, 9, 12], "R2B", [1, 5, 8, 11]),
}


@pytest.mark.parametrize("name", sorted(SWAPS))
def test_swapped_units_fail(cases, name):
    first, first_places, second, second_places = SWAPS[name]
    first_x, second_x = unit_x(first_places), unit_x(second_places)
    code, last, _ = run_check("interdigitation", cases / (name + ".gds"))
    assert code != 0
    assert_fails("interdigitation", last, [
        "cell feedback_array, row 1: the centroid of %s at x = %.4f um lies %.4f um from that of %s at x = %.4f um"
        % (first, first_x, abs(first_x - second_x), second, second_x),
    ])


# Neighbours of one group
def test_neighbours_off_middle_fail(cases):
    mirror = unit_x([0, 13])
    code, last, _ = run_check("interdigitation", cases / "array_neighbours_off_middle.gds")
    assert code != 0
    assert_fails("interdigitation", last, [
        "cell feedback_array, row 1: R2A_1 at x = %.3f um and R2A_2 at x = %.3f um are neighbours of one group"
        % (unit_x([3]), unit_x([4])),
        "away from the mirror line at x = %.3f um" % mirror,
    ])


def test_neighbours_at_mirror_pass(cases):
    code, last, output = run_check("interdigitation", cases / "array_neighbours_at_mirror.gds")
    assert code == 0
    assert last.startswith("interdigitation: PASS")
    assert "14 units, DBGABGAAGBAGBD" in output


# Array dummy units
ARRAY_DUMMIES = {
    "array_dummy_left_missing": "the left end holds R2A_1 at x = %.3f um, not a dummy unit" % unit_x([1]),
    "array_dummy_right_missing": "the right end holds R2A_4 at x = %.3f um, not a dummy unit" % unit_x([12]),
}


@pytest.mark.parametrize("name", sorted(ARRAY_DUMMIES))
def test_array_without_dummy_fails(cases, name):
    code, last, _ = run_check("interdigitation", cases / (name + ".gds"))
    assert code != 0
    assert_fails("interdigitation", last, ["cell feedback_array, row 1: " + ARRAY_DUMMIES[name]])


def test_single_group_array_passes(cases):
    options = ["--cell", "feedback_array", "--parallel", "Rg", "FB1", "FB2"]
    code, last, _ = run_check("interdigitation", cases / "array_single_group.gds", options)
    assert "internal error" not in last
    assert code == 0
    assert last.startswith("interdigitation: PASS")


# Bad input
@pytest.mark.parametrize("check", sorted(OPTIONS))
def test_missing_gds_fails(tmp_path, check):
    code, last, _ = run_check(check, tmp_path / "absent.gds")
    assert code != 0
    assert_fails(check, last, ["GDS file", "absent.gds does not exist"])


@pytest.mark.parametrize("check", sorted(OPTIONS))
def test_garbled_gds_fails(tmp_path, check):
    path = tmp_path / "garbled.gds"

    # Write bytes from a fixed seed so that a failure can be repeated
    path.write_bytes(random.Random(130).randbytes(8192))
    code, last, _ = run_check(check, path)
    assert code != 0
    assert_fails(check, last, ["cannot read", "garbled.gds"])


@pytest.mark.parametrize("check", sorted(OPTIONS))
def test_missing_cell_fails(cases, check):
    options = list(OPTIONS[check])
    cell = options[1]
    options[1] = cell + "_x"
    code, last, _ = run_check(check, cases / (GOOD_CASES[check] + ".gds"), options)
    assert code != 0
    assert_fails(check, last, ["has no cell %s_x (top cells: %s)" % (cell, cell)])


@pytest.mark.parametrize("check", ["centroid", "dummies"])
def test_missing_pair_fails(cases, check):
    code, last, _ = run_check(check, cases / "pair_good.gds", ["--cell", "input_pair"])
    assert code != 0
    assert_fails(check, last, ["no matched pair given (--pair NET NET)"])


def test_missing_groups_fail(cases):
    code, last, _ = run_check("interdigitation", cases / "array_good.gds", ["--cell", "feedback_array"])
    assert code != 0
    assert_fails("interdigitation", last, ["no resistor group given (--series or --parallel)"])


def test_missing_series_fails(cases):
    options = ["--cell", "feedback_array", "--parallel", "Rg", "FB1", "FB2"]
    code, last, _ = run_check("interdigitation", cases / "array_good.gds", options)
    assert code != 0
    assert_fails("interdigitation", last, ["cell feedback_array: resistor unit at x =",
                                           "is in no group and not a tied-off dummy"])


# Pairs that share their gate, named by drain
DRAIN_OPTIONS = {
    "pfet": ["--cell", "pfet_pair", "--pair", "FA", "FB", "--by", "drain"],
    "nfet": ["--cell", "nfet_pair", "--pair", "XA", "XB", "--by", "drain"],
}
DRAIN_NETS = {"pfet": ("FA", "FB", "VDD"), "nfet": ("XA", "XB", "VSS")}

# Units of two fingers on one drain, ABBA in row 1 and BAAB in row 2, so both centroids start here
DRAIN_X = sum(k * FINGER_PITCH + GATE_L / 2 for k in (1, 2, 7, 8, 3, 4, 5, 6)) / 8
DRAIN_FINGERS_PER_DEVICE = 8
DRAIN_FINGERS_PER_ROW = 4


def run_drain(check, gds, kind="pfet", pair=None):
    options = list(DRAIN_OPTIONS[kind])
    if pair:
        options[3:5] = pair
    return run_check(check, gds, options)


def finger_x(places):
    """Centroid in um of fingers of equal size at the given places"""
    return sum(k * FINGER_PITCH + GATE_L / 2 for k in places) / len(places)


@pytest.mark.parametrize("kind", sorted(DRAIN_OPTIONS))
def test_drain_good_pair_passes_centroid(cases, kind):
    first, second, _ = DRAIN_NETS[kind]
    code, last, output = run_drain("centroid", cases / ("drain_%s_good.gds" % kind), kind)
    assert code == 0
    assert last.startswith("centroid: PASS")
    assert "%s and %s of %s_pair share one centroid within 0.0000 um in x and 0.0000 um in y over 2 rows" % (
        first, second, kind) in last

    # Check that the fingers are named by the labels on their drain straps
    assert "row 1 at y = 0.000 um: 10 gates, d11222211d" in output
    assert "row 2 at y = 5.000 um: 10 gates, d22111122d" in output
    for device in (first, second):
        assert "device %s: 8 fingers, 4.000 um2 of gate, centroid (%.4f, %.4f) um" % (
            device, DRAIN_X, PAIR_Y) in output


@pytest.mark.parametrize("kind", sorted(DRAIN_OPTIONS))
def test_drain_good_pair_passes_dummies(cases, kind):
    supply = DRAIN_NETS[kind][2]
    code, last, output = run_drain("dummies", cases / ("drain_%s_good.gds" % kind), kind)
    assert code == 0
    assert last.startswith("dummies: PASS")
    assert "every one of 2 rows of %s_pair ends in a dummy finger at each end, tied to %s, with strips on %s" % (
        kind, supply, supply) in last
    assert "row 2, right end: gate at x = %.3f um (gate net %s, both strips on %s)" % (
        9 * FINGER_PITCH + GATE_L / 2, supply, supply) in output


def test_drain_centroid_just_inside_passes(cases):
    # Move the left FA unit of row 1, two of eight fingers, by 0.196 um
    offset = 2 * 0.196 / DRAIN_FINGERS_PER_DEVICE
    code, last, _ = run_drain("centroid", cases / "drain_centroid_inside.gds")
    assert code == 0
    assert last.startswith("centroid: PASS")
    assert "within %.4f um in x and 0.0000 um in y" % offset in last
    assert "%.4f" % offset == "0.0490"


def test_drain_centroid_just_past_fails(cases):
    # Move the left FA unit of row 1, two of four FA fingers in the row, by 0.204 um
    offset = 2 * 0.204 / DRAIN_FINGERS_PER_DEVICE
    row_spread = 2 * 0.204 / DRAIN_FINGERS_PER_ROW
    code, last, _ = run_drain("centroid", cases / "drain_centroid_past.gds")
    assert code != 0
    assert_fails("centroid", last, [
        "cell pfet_pair: the centroid of FB lies %.4f um from that of FA in x" % offset,
        "(FA at x = %.4f um, FB at %.4f um; tolerance 0.050 um)" % (DRAIN_X + offset, DRAIN_X),
        "row 1 is worst, with the two devices %.4f um apart in x" % row_spread,
    ])
    assert "%.4f" % offset == "0.0510"


def test_drain_aabb_row_fails(cases):
    # Row 2 holds AABB, so the worst row is the second this time
    first_x = finger_x([1, 2, 7, 8, 1, 2, 3, 4])
    second_x = finger_x([3, 4, 5, 6, 5, 6, 7, 8])
    code, last, output = run_drain("centroid", cases / "drain_aabb.gds")
    assert code != 0
    assert "row 2 at y = 5.000 um: 10 gates, d11112222d" in output
    assert_fails("centroid", last, [
        "the centroid of FB lies %.4f um from that of FA in x" % (second_x - first_x),
        "(FA at x = %.4f um, FB at %.4f um;" % (first_x, second_x),
        "row 2 is worst, with the two devices %.4f um apart in x" % (finger_x([5, 6, 7, 8]) - finger_x([1, 2, 3, 4])),
    ])


DRAIN_DUMMIES = {
    "drain_dummy_left_missing": [
        "cell pfet_pair, row 2: no dummy finger at the left end",
        "gate at x = %.3f um (device FB)" % (1 * FINGER_PITCH + GATE_L / 2)],
    "drain_dummy_right_missing": [
        "cell pfet_pair, row 1: no dummy finger at the right end",
        "gate at x = %.3f um (device FA)" % (8 * FINGER_PITCH + GATE_L / 2)],
    "drain_dummy_untied": [
        "cell pfet_pair, row 1: the dummy finger at the right end is not tied off",
        "gate at x = %.3f um (gate net unlabelled, both strips on VDD)" % (9 * FINGER_PITCH + GATE_L / 2)],
}


@pytest.mark.parametrize("name", sorted(DRAIN_DUMMIES))
def test_drain_pair_without_dummy_fails(cases, name):
    code, last, _ = run_drain("dummies", cases / (name + ".gds"))
    assert code != 0
    assert_fails("dummies", last, DRAIN_DUMMIES[name])


# A finger between the two drains, in both orders
DRAIN_JOINS = {
    "drain_finger_a_b": "the gate at (3.250, 0.500) um has FA on its left strip and FB on its right",
    "drain_finger_b_a": "the gate at (3.250, 5.500) um has FB on its left strip and FA on its right",
}


@pytest.mark.parametrize("check", ["centroid", "dummies"])
@pytest.mark.parametrize("name", sorted(DRAIN_JOINS))
def test_drain_finger_on_both_drains_fails(cases, name, check):
    code, last, _ = run_drain(check, cases / (name + ".gds"))
    assert code != 0
    assert_fails(check, last, ["cell pfet_pair: " + DRAIN_JOINS[name], "so it joins the drains of both devices"])


def test_drain_strips_shorted_fails(cases):
    code, last, _ = run_drain("centroid", cases / "drain_strips_shorted.gds")
    assert code != 0
    assert_fails("centroid", last, ["cell pfet_pair: the", "strip of the gate at", "joins FA and FB on one net"])


def test_drain_gate_short_of_diffusion_fails(cases):
    # Poly of finger 4 of row 1 stops halfway across, so one strip wraps round the gate
    code, last, _ = run_drain("centroid", cases / "drain_gate_short_of_diffusion.gds")
    assert code != 0
    assert_fails("centroid", last, [
        "cell pfet_pair: the gate at (%.3f, 0.250) um does not cut its diffusion in two"
        % (4 * FINGER_PITCH + GATE_L / 2)])


@pytest.mark.parametrize("check", ["centroid", "dummies"])
def test_drain_label_missing_fails(cases, check):
    code, last, _ = run_drain(check, cases / "drain_label_missing.gds")
    assert code != 0
    assert_fails(check, last, ["cell pfet_pair: device FB has no finger (no label FB in the cell)"])


def test_drain_label_on_no_strip_fails(cases):
    # PB is the shared gate, labelled but on no source/drain strip
    code, last, _ = run_drain("centroid", cases / "drain_pfet_good.gds", pair=["FA", "PB"])
    assert code != 0
    assert_fails("centroid", last, [
        "device PB has no finger (the label PB is on no source/drain strip beside a gate)"])


@pytest.mark.parametrize("check", ["centroid", "dummies"])
def test_drain_missing_gds_fails(tmp_path, check):
    code, last, _ = run_drain(check, tmp_path / "absent.gds")
    assert code != 0
    assert_fails(check, last, ["GDS file", "absent.gds does not exist"])


@pytest.mark.parametrize("check", ["centroid", "dummies"])
def test_drain_garbled_gds_fails(tmp_path, check):
    path = tmp_path / "garbled.gds"

    # Write bytes from a fixed seed so that a failure can be repeated
    path.write_bytes(random.Random(131).randbytes(8192))
    code, last, _ = run_drain(check, path)
    assert code != 0
    assert_fails(check, last, ["cannot read", "garbled.gds"])


def test_drain_mode_refused_for_array(cases):
    code, last, _ = run_check("interdigitation", cases / "array_good.gds", ARRAY_OPTIONS + ["--by", "drain"])
    assert code != 0
    assert_fails("interdigitation", last, ["--by drain and --gate apply to the centroid and dummies checks only"])


# Gate mode
@pytest.mark.parametrize("check", ["centroid", "dummies"])
def test_by_gate_is_default(cases, check):
    _, default, _ = run_check(check, cases / "pair_good.gds")
    code, last, _ = run_check(check, cases / "pair_good.gds", PAIR_OPTIONS + ["--by", "gate"])
    assert code == 0
    assert last == default


@pytest.mark.parametrize("check", ["centroid", "dummies"])
def test_gate_label_missing_fails(cases, check):
    code, last, _ = run_check(check, cases / "pair_good.gds", ["--cell", "input_pair", "--pair", "G1", "G3"])
    assert code != 0
    assert_fails(check, last, ["cell input_pair: device G3 has no finger (no label G3 in the cell)"])


# A cascode on a drain net, left out by the shared gate
def test_drain_cascode_counted_without_gate_fails(cases):
    code, last, _ = run_drain("centroid", cases / "drain_with_cascode.gds")
    assert code == 1
    assert_fails("centroid", last, ["cell pfet_pair, row 3: gate area of FA", "and of FB 0.000 um2 in 0 fingers"])


@pytest.mark.parametrize("check", ["centroid", "dummies"])
def test_drain_cascode_left_out_by_gate_passes(cases, check):
    code, last, output = run_check(check, cases / "drain_with_cascode.gds", DRAIN_OPTIONS["pfet"] + ["--gate", "PB"])
    print(output)
    assert code == 0, last
    assert "over 2 rows" in last or "2 rows" in last


def test_gate_option_needs_drain_mode(cases):
    code, last, _ = run_check("centroid", cases / "pair_good.gds", PAIR_OPTIONS + ["--gate", "G1"])
    assert code == 1
    assert_fails("centroid", last, ["--gate NET names the shared gate of a pair judged --by drain"])


# One finger each, with the dummies shorted to the drain beside them, as in the mirror mains
@pytest.mark.parametrize("check", ["centroid", "dummies"])
def test_drain_single_fingers_crossed_pass(cases, check):
    code, last, output = run_check(check, cases / "drain_single_crossed.gds", DRAIN_OPTIONS["nfet"] + ["--gate", "MG"])
    print(output)
    assert code == 0, last
    assert "d12d" in output and "d21d" in output


def test_drain_single_fingers_uncrossed_fail(cases):
    code, last, _ = run_check("centroid", cases / "drain_single_uncrossed.gds", DRAIN_OPTIONS["nfet"] + ["--gate", "MG"])
    assert code == 1
    assert_fails("centroid", last, ["cell nfet_pair: the centroid of XB lies 1.0000 um from that of XA in x"])
