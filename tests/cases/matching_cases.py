#!/usr/bin/env python3
# Matching check test layouts

import os
import sys

import klayout.db as db

# Take the layer table from the checks
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir, "checks"))

from layout_nets import DIFF, NWELL, POLY, POLY_RESISTOR, PSDM, STACK  # noqa: E402

# Stack layers by name, and those that layout_nets does not list
STACK_LAYERS = {name: spec for name, spec, _ in STACK}
LICON = STACK_LAYERS["licon"]
LI1 = STACK_LAYERS["li1"]
MCON = STACK_LAYERS["mcon"]
MET1 = STACK_LAYERS["met1"]
VIA = STACK_LAYERS["via"]
MET2 = STACK_LAYERS["met2"]
VIA2 = STACK_LAYERS["via2"]
MET3 = STACK_LAYERS["met3"]
NSDM = (93, 44)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)

# Contacts and straps, in nm
CUT = 170
PAD = 330
IMPLANT_ENCLOSURE = 125

# Pair rows, in nm
GATE_W = 1000
GATE_L = 500
FINGER_PITCH = 1000
SOURCE_DRAIN = 500
ENDCAP = 130
ROW_PITCH = 5000
STRAP_LEVELS = {"TAIL": 1800, "G1": 2300, "G2": 2800}
FINGER_NETS = {"1": "G1", "2": "G2", "d": "TAIL", "u": None}

# Resistor array, in nm
UNIT_W = 700
UNIT_PITCH = 2000
BODY_L = 4000
HEAD = 600
MARKER_MARGIN = 100
TRACK_PITCH = 600
JOIN_MARGIN = 1500
GROUP_PORTS = {"A": ("OUT1", "FB1", "bottom"), "B": ("OUT2", "FB2", "top")}


def box(cell, spec, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*spec)).insert(db.Box(left, bottom, right, top))


def text(cell, spec, name, x, y):
    cell.shapes(cell.layout().layer(*spec)).insert(db.Text(name, db.Trans(x, y)))


def square(cell, spec, x, y, size):
    box(cell, spec, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def contact_stack(cell, x, y):
    """Poly up to met1 at one point: licon, li1 pad, mcon and met1 pad"""
    square(cell, LICON, x, y, CUT)
    square(cell, LI1, x, y, PAD)
    square(cell, MCON, x, y, CUT)
    square(cell, MET1, x, y, PAD)


# Pair rows
def draw_pair_row(cell, y, fingers, length=GATE_L, lengths=None, moves=None, raised=None):
    """One diffusion crossed by fingers named by letter, '-' leaving a place empty

    raised = (first, last, dy) lifts the diffusion under fingers first to last by dy.
    """
    lengths = lengths or {}
    moves = moves or {}
    count = len(fingers)
    lefts = [k * FINGER_PITCH + moves.get(k, 0) for k in range(count)]
    rights = [lefts[k] + lengths.get(k, length) for k in range(count)]
    present = [k for k, letter in enumerate(fingers) if letter != "-"]
    left_edge = lefts[present[0]] - SOURCE_DRAIN
    right_edge = rights[present[-1]] + SOURCE_DRAIN

    # Diffusion, stepped where part of the row is raised
    if raised:
        first, last, dy = raised
        step_left = (rights[first - 1] + lefts[first]) // 2
        step_right = (rights[last] + lefts[last + 1]) // 2
        pieces = [(left_edge, 0, step_left), (step_left, dy, step_right), (step_right, 0, right_edge)]
    else:
        dy = 0
        pieces = [(left_edge, 0, right_edge)]

    for left, lift, right in pieces:
        box(cell, DIFF, left, y + lift, right, y + lift + GATE_W)
    box(cell, NSDM, left_edge - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
        right_edge + IMPLANT_ENCLOSURE, y + dy + GATE_W + IMPLANT_ENCLOSURE)

    # Gates, each run up to the strap of its net
    for k in present:
        net = FINGER_NETS[fingers[k]]

        # Leave an untied dummy's gate floating
        if net is None:
            box(cell, POLY, lefts[k], y - ENDCAP, rights[k], y + dy + GATE_W + ENDCAP)
            continue

        level = y + STRAP_LEVELS[net]
        box(cell, POLY, lefts[k], y - ENDCAP, rights[k], level + PAD // 2)
        contact_stack(cell, (lefts[k] + rights[k]) // 2, level)

    # Label a met1 strap per net across the row
    for net in sorted({FINGER_NETS[fingers[k]] for k in present} - {None}):
        level = y + STRAP_LEVELS[net]
        box(cell, MET1, left_edge, level - PAD // 2, right_edge, level + PAD // 2)
        text(cell, MET1_LABEL, net, left_edge + PAD // 2, level)


def draw_pair(top, rows):
    for index, row in enumerate(rows):
        draw_pair_row(top, index * ROW_PITCH, **row)


# Pair layouts, moves and lengths in nm
GOOD_ROWS = [{"fingers": "d1221d"}, {"fingers": "d2112d"}]


def with_row(index, **changes):
    rows = [dict(row) for row in GOOD_ROWS]
    rows[index].update(changes)
    return rows


PAIR_CASES = {
    "pair_good": GOOD_ROWS,
    "pair_centroid_inside": with_row(0, moves={1: 196}),
    "pair_centroid_past": with_row(0, moves={1: 204}),
    "pair_offset_x_over_y": with_row(0, moves={1: 400}, raised=(2, 3, 120)),
    "pair_offset_y_over_x": [{"fingers": "d1221d", "moves": {2: 160}},
                             {"fingers": "d2112d", "raised": (2, 3, 300)}],
    "pair_area_inside": with_row(1, lengths={1: GATE_L + 1}),
    "pair_area_past": [{"fingers": "d1221d", "length": GATE_L - 1},
                       {"fingers": "d2112d", "length": GATE_L - 1, "lengths": {1: GATE_L}}],
    "pair_dummy_left_missing": with_row(1, fingers="-2112d"),
    "pair_dummy_right_missing": with_row(0, fingers="d1221-"),
    "pair_dummy_untied": with_row(1, fingers="d2112u"),
}


# Pairs that share their gate, in nm
DRAIN_STRAP_LEVELS = {"supply": 1800, "gate": 2300, "a": 2800, "b": 3300, "cascode": 3800, "out": 4300}
WELL_ENCLOSURE = 180
KINDS = {
    "pfet": {"cell": "pfet_pair", "gate": "PB", "supply": "VDD", "a": "FA", "b": "FB", "implant": PSDM,
             "well": True, "cascode": "VBP", "out": "A"},
    "nfet": {"cell": "nfet_pair", "gate": "MG", "supply": "VSS", "a": "XA", "b": "XB", "implant": NSDM,
             "well": False, "cascode": "VBN", "out": "A"},
}
STRIP_NETS = {"s": "supply", "a": "a", "b": "b", "c": "out"}
# C is a cascode on drain a with a gate of its own, E and F dummies shorted to drain a and b
FINGER_NETS_BY_DRAIN = {"A": "gate", "B": "gate", "D": "supply", "U": None, "S": None, "C": "cascode",
                        "E": "a", "F": "b"}


def label_net(cell, name, metal, x, y):
    """A label on met1, or on a met2 or met3 pad stacked on the met1 strap"""
    if metal == "met1":
        text(cell, MET1_LABEL, name, x, y)
        return
    square(cell, VIA, x, y, CUT)
    square(cell, MET2, x, y, PAD)
    if metal == "met2":
        text(cell, MET2_LABEL, name, x, y)
        return
    square(cell, VIA2, x, y, CUT)
    square(cell, MET3, x, y, PAD)
    text(cell, MET3_LABEL, name, x, y)


def draw_drain_row(cell, y, case, places, moves=None):
    """One diffusion of strips and fingers in turn, '-' leaving a place empty

    Strips are s (supply), a and b (the two drains); fingers are A and B (the shared gate),
    D (a dummy on the supply), U (a dummy left floating) and S (floating poly that stops
    halfway across the diffusion).
    """
    kind = KINDS[case["kind"]]
    moves = moves or {}
    strips, fingers = places[0::2], places[1::2]
    count = len(fingers)
    lefts = [k * FINGER_PITCH + moves.get(k, 0) for k in range(count)]
    rights = [left + GATE_L for left in lefts]
    present = [k for k, letter in enumerate(fingers) if letter != "-"]
    left_edge = lefts[present[0]] - SOURCE_DRAIN
    right_edge = rights[present[-1]] + SOURCE_DRAIN

    # Diffusion, implant and the n-well of a pfet
    box(cell, DIFF, left_edge, y, right_edge, y + GATE_W)
    box(cell, kind["implant"], left_edge - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
        right_edge + IMPLANT_ENCLOSURE, y + GATE_W + IMPLANT_ENCLOSURE)
    if kind["well"]:
        box(cell, NWELL, left_edge - WELL_ENCLOSURE, y - WELL_ENCLOSURE,
            right_edge + WELL_ENCLOSURE, y + GATE_W + WELL_ENCLOSURE)

    # Gates, each run up to the strap of its net
    used = set()
    for k in present:
        net = FINGER_NETS_BY_DRAIN[fingers[k]]

        # Leave an untied dummy's gate floating
        if net is None:
            end = y + GATE_W // 2 if fingers[k] == "S" else y + GATE_W + ENDCAP
            box(cell, POLY, lefts[k], y - ENDCAP, rights[k], end)
            continue

        level = y + DRAIN_STRAP_LEVELS[net]
        box(cell, POLY, lefts[k], y - ENDCAP, rights[k], level + PAD // 2)
        contact_stack(cell, (lefts[k] + rights[k]) // 2, level)
        used.add(net)

    # Contact every strip and run its li1 up to the strap of its net
    for k, letter in enumerate(strips):
        if letter == "-":
            continue
        net = STRIP_NETS[letter]
        left = rights[k - 1] if k > 0 else left_edge
        right = lefts[k] if k < count else right_edge
        x, level = (left + right) // 2, y + DRAIN_STRAP_LEVELS[net]
        square(cell, LICON, x, y + GATE_W // 2, CUT)
        box(cell, LI1, x - PAD // 2, y + GATE_W // 2 - PAD // 2, x + PAD // 2, level + PAD // 2)
        square(cell, MCON, x, level, CUT)
        used.add(net)

    # Label a met1 strap per net across the row
    for net in sorted(used):
        level = y + DRAIN_STRAP_LEVELS[net]
        name = kind[net]
        box(cell, MET1, left_edge, level - PAD // 2, right_edge, level + PAD // 2)
        if name not in case.get("unlabelled", ()):
            label_net(cell, name, case.get("label_metals", {}).get(name, "met1"), left_edge + PAD // 2, level)

    # Short the two drains with a met1 bar at the left end
    if case.get("short"):
        box(cell, MET1, left_edge, y + DRAIN_STRAP_LEVELS["a"] - PAD // 2, left_edge + PAD,
            y + DRAIN_STRAP_LEVELS["b"] + PAD // 2)


def draw_drain_pair(top, case):
    for index, row in enumerate(case["rows"]):
        draw_drain_row(top, index * ROW_PITCH, case, **row)


# Drain pair layouts, rows ABBA and BAAB in units of two fingers that share a drain
GOOD_DRAIN_ROWS = [{"places": "sDsAaAsBbBsBbBsAaAsDs"}, {"places": "sDsBbBsAaAsAaAsBbBsDs"}]


def drain_case(kind="pfet", rows=None, **options):
    case = {"kind": kind, "rows": rows or [dict(row) for row in GOOD_DRAIN_ROWS]}
    case.update(options)
    return case


def with_drain_row(index, **changes):
    rows = [dict(row) for row in GOOD_DRAIN_ROWS]
    rows[index].update(changes)
    return drain_case(rows=rows)


DRAIN_CASES = {
    "drain_pfet_good": drain_case(),
    "drain_nfet_good": drain_case("nfet", label_metals={"XA": "met2", "XB": "met3"}),
    "drain_centroid_inside": with_drain_row(0, moves={1: 196, 2: 196}),
    "drain_centroid_past": with_drain_row(0, moves={1: 204, 2: 204}),
    "drain_aabb": with_drain_row(1, places="sDsAaAsAaAsBbBsBbBsDs"),
    "drain_dummy_left_missing": with_drain_row(1, places="--sBbBsAaAsAaAsBbBsDs"),
    "drain_dummy_right_missing": with_drain_row(0, places="sDsAaAsBbBsBbBsAaAs--"),
    "drain_dummy_untied": with_drain_row(0, places="sDsAaAsBbBsBbBsAaAsUs"),
    "drain_finger_a_b": with_drain_row(0, places="sDsAaAaBbBsBbBsAaAsDs"),
    "drain_finger_b_a": with_drain_row(1, places="sDsBbBbAaAsAaAsBbBsDs"),
    "drain_label_missing": drain_case(unlabelled={"FB"}),
    "drain_strips_shorted": drain_case(short=True),
    "drain_gate_short_of_diffusion": with_drain_row(0, places="sDsAaAsBbSsBbBsAaAsDs"),
    "drain_with_cascode": drain_case(rows=[dict(row) for row in GOOD_DRAIN_ROWS] + [{"places": "aCcCa"}]),
    "drain_single_crossed": drain_case("nfet", rows=[{"places": "aEaAsBbFb"}, {"places": "bFbBsAaEa"}]),
    "drain_single_uncrossed": drain_case("nfet", rows=[{"places": "aEaAsBbFb"}, {"places": "aEaAsBbFb"}]),
}


# Resistor array
def unit_terminals(order):
    """Nets at the bottom and top head of every unit, by its place in the row

    R2A runs from OUT1 and R2B from OUT2 through their units from left to right, each unit
    entered at the end where the previous one left. Rg lies between FB1 and FB2 on the same
    sides as the chain ends, and dummies have both heads on VSS.
    """
    terminals = {}
    ends = {"FB1": "bottom", "FB2": "top"}
    for group, (start, finish, side) in GROUP_PORTS.items():
        places = [i for i, letter in enumerate(order) if letter == group]
        for k, i in enumerate(places):
            entry = start if k == 0 else "%s_%d" % (group, k)
            leave = finish if k == len(places) - 1 else "%s_%d" % (group, k + 1)
            other = "top" if side == "bottom" else "bottom"
            terminals[i] = {side: entry, other: leave}
            side = other
        if places:
            ends[finish] = side
    if ends["FB1"] == ends["FB2"]:
        raise ValueError("FB1 and FB2 end on the same side in %s" % order)
    for i, letter in enumerate(order):
        if letter == "G":
            terminals[i] = {ends["FB1"]: "FB1", ends["FB2"]: "FB2"}
        elif letter == "D":
            terminals[i] = {"bottom": "VSS", "top": "VSS"}
    return terminals


def draw_array(top, order):
    """A row of vertical units, '-' leaving a place empty"""
    terminals = unit_terminals(order)
    centres = {i: i * UNIT_PITCH + UNIT_W // 2 for i in terminals}
    head_y = {"bottom": -HEAD // 2, "top": BODY_L + HEAD // 2}

    # Bodies under the marker, heads beyond it
    for i in terminals:
        left = i * UNIT_PITCH
        box(top, POLY, left, -HEAD, left + UNIT_W, BODY_L + HEAD)
        box(top, POLY_RESISTOR, left - MARKER_MARGIN, 0, left + UNIT_W + MARKER_MARGIN, BODY_L)

    # Give every net its own met1 track on its side, VSS outermost
    tracks = {}
    for side, sign, edge in (("bottom", -1, -HEAD), ("top", 1, BODY_L + HEAD)):
        nets = []
        for i in sorted(terminals):
            net = terminals[i][side]
            if net not in nets and net != "VSS":
                nets.append(net)
        nets.append("VSS")
        for k, net in enumerate(nets):
            tracks[side, net] = edge + sign * (k + 1) * TRACK_PITCH

    # Run an li1 stub from each head out to its track
    for i, heads in terminals.items():
        for side, net in heads.items():
            x, y, level = centres[i], head_y[side], tracks[side, net]
            square(top, LICON, x, y, CUT)
            box(top, LI1, x - PAD // 2, min(y, level) - PAD // 2, x + PAD // 2, max(y, level) + PAD // 2)
            square(top, MCON, x, level, CUT)

    # Tracks between their outermost stubs
    row_left = min(centres.values()) - JOIN_MARGIN
    row_right = max(centres.values()) + JOIN_MARGIN
    for (side, net), level in tracks.items():
        xs = [centres[i] for i in terminals if terminals[i].get(side) == net]
        left, right = (row_left, row_right) if net == "VSS" else (min(xs) - PAD // 2, max(xs) + PAD // 2)
        box(top, MET1, left, level - PAD // 2, right, level + PAD // 2)

        # Label the ports, and VSS once, but not the series links
        if not net.startswith(("A_", "B_")) and (net != "VSS" or side == "bottom"):
            text(top, MET1_LABEL, net, left + PAD // 2, level)

    # Join the two VSS tracks beyond both row ends
    for x in (row_left, row_right - PAD):
        box(top, MET1, x, tracks["bottom", "VSS"] - PAD // 2, x + PAD, tracks["top", "VSS"] + PAD // 2)


# Array layouts
GOOD_ORDER = "DABGABGGBAGBAD"


def swapped(order, first, second):
    letters = list(order)
    letters[first], letters[second] = letters[second], letters[first]
    return "".join(letters)


ARRAY_CASES = {
    "array_good": GOOD_ORDER,
    "array_swap_a_g": swapped(GOOD_ORDER, 3, 4),
    "array_swap_b_g": swapped(GOOD_ORDER, 5, 6),
    "array_swap_a_b": swapped(GOOD_ORDER, 1, 2),
    "array_neighbours_off_middle": "DGBAABGGBAABGD",
    "array_neighbours_at_mirror": "DBGABGAAGBAGBD",
    "array_dummy_left_missing": "-" + GOOD_ORDER[1:],
    "array_dummy_right_missing": GOOD_ORDER[:-1] + "-",
    "array_single_group": "DGGD",
}

# Cases written with a database unit of 0.5 nm
FINE_DBU = 0.0005
FINE_CASES = {"pair_area_past_fine_dbu": "pair_area_past"}


# Output
PAIR_CELL = "input_pair"
ARRAY_CELL = "feedback_array"


def write_case(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    if name in PAIR_CASES or name in FINE_CASES:
        top = layout.create_cell(PAIR_CELL)
        draw_pair(top, PAIR_CASES[FINE_CASES.get(name, name)])
    elif name in DRAIN_CASES:
        case = DRAIN_CASES[name]
        top = layout.create_cell(KINDS[case["kind"]]["cell"])
        draw_drain_pair(top, case)
    else:
        top = layout.create_cell(ARRAY_CELL)
        draw_array(top, ARRAY_CASES[name])

    # Copy onto the finer grid, which scales every shape to the new unit
    if name in FINE_CASES:
        fine = db.Layout()
        fine.dbu = FINE_DBU
        fine.create_cell(top.name).copy_tree(top)
        layout = fine

    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def main():
    if len(sys.argv) != 2:
        print("usage: matching_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name in list(PAIR_CASES) + list(FINE_CASES) + list(DRAIN_CASES) + list(ARRAY_CASES):
        print("wrote %s" % write_case(name, folder), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
