"""NMOS-input class-AB op-amp"""

import math

from scipy.optimize import brentq

from padim import kit, smallsignal
from padim.table import TableError
from padim.topology.folded_cascode import COMPARED as CORE_COMPARED
from padim.topology.folded_cascode import figure_names as shared_figure_names
from padim.topology.folded_cascode import (Biaser, Corner, CornerFailure, Design, ModelError, Sizes, device_bias,
                                           device_points, family_fingers, fold_resistances, from_decibels,
                                           group_referral, load_key, offset_terms, polarity, run_points, settled,
                                           sized_variables, sizes_at, start_number)

__all__ = ["CornerFailure", "Design", "ModelError", "Sizes", "from_decibels", "group_referral", "load_key"]

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"

# Devices: name, group, device, drain, gate, source, bulk. The control devices and the upper diode
# of each stack sit in wells of their own tied to their sources (the nfets in a deep n-well).
DEVICES = (
    ("M1A", "pair", N, "FA", "INN", "TAIL", "VSS"),
    ("M1B", "pair", N, "FB", "INP", "TAIL", "VSS"),
    ("MT", "tail", N, "TAIL", "IBIAS", "VSS", "VSS"),
    ("M3A", "top", P, "FA", "PB", "VDD", "VDD"),
    ("M3B", "top", P, "FB", "PB", "VDD", "VDD"),
    ("M4A", "pcas", P, "A", "VBP", "FA", "VDD"),
    ("M4B", "pcas", P, "XP", "VBP", "FB", "VDD"),
    ("M5A", "ncas", N, "A", "VBN", "XA", "VSS"),
    ("M5B", "ncas", N, "YN", "VBN", "XB", "VSS"),
    ("M6A", "mirror", N, "XA", "A", "VSS", "VSS"),
    ("M6B", "mirror", N, "XB", "A", "VSS", "VSS"),
    ("MCP", "control_p", P, "YN", "GP", "XP", "XP"),
    ("MCN", "control_n", N, "XP", "GN", "YN", "YN"),
    ("MPO", "out_p", P, "OUT", "XP", "VDD", "VDD"),
    ("MNO", "out_n", N, "OUT", "YN", "VSS", "VSS"),
    ("MDP1", "diode_p", P, "D1", "D1", "VDD", "VDD"),
    ("MDP2", "diode_p", P, "GP", "GP", "D1", "D1"),
    ("MSN", "stack_n", N, "GP", "IBIAS", "VSS", "VSS"),
    ("MDN1", "diode_n", N, "E1", "E1", "VSS", "VSS"),
    ("MDN2", "diode_n", N, "GN", "GN", "E1", "E1"),
    ("MSP", "stack_p", P, "GN", "PB", "VDD", "VDD"),
    ("MB1", "bias_n", N, "IBIAS", "IBIAS", "VSS", "VSS"),
    ("MB2", "bias_pn", N, "PB", "IBIAS", "VSS", "VSS"),
    ("MB3", "bias_p", P, "PB", "PB", "VDD", "VDD"),
    ("MB4", "vbn_src", P, "VBN", "PB", "VDD", "VDD"),
    ("MB5", "vbn", N, "VBN", "VBN", "VBNS", "VSS"),
    ("MB8", "vbn_low", N, "VBNS", "VBN", "VSS", "VSS"),
    ("MB6", "vbp_sink", N, "VBP", "IBIAS", "VSS", "VSS"),
    ("MB7", "vbp", P, "VBP", "VBP", "VBPS", "VDD"),
    ("MB9", "vbp_low", P, "VBPS", "VBP", "VDD", "VDD"),
)
PORTS = ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS")
TITLE = "Class-AB op-amp"
GROUPS = tuple(dict.fromkeys(group for _, group, *_ in DEVICES))
KINDS = {group: device for _, group, device, *_ in DEVICES}
OWN_WELL = {name for name, _, _, _, _, source, bulk in DEVICES if bulk == source}

# The lower device of each cascode bias works in triode by design, so the headroom row leaves it out
TRIODE = ("MB8", "MB9")

# Mirror families share finger width, L and density with their reference, the first group of each
FAMILIES = {
    "nbias": ("bias_n", "tail", "bias_pn", "vbp_sink", "stack_n"),
    "pbias": ("bias_p", "top", "vbn_src", "stack_p"),
}

# Design currents of each group from the branch currents of [start]
CURRENTS = {
    "pair": ("i_pair", 1.0), "tail": ("i_pair", 2.0), "pcas": ("i_cascode", 1.0), "ncas": ("i_cascode", 1.0),
    "mirror": ("i_cascode", 1.0), "control_p": ("i_cascode", 0.5), "control_n": ("i_cascode", 0.5),
    "out_p": ("i_quiescent", 1.0), "out_n": ("i_quiescent", 1.0), "diode_p": ("i_stack", 1.0),
    "diode_n": ("i_stack", 1.0), "stack_n": ("i_stack", 1.0), "stack_p": ("i_stack", 1.0),
    "bias_n": ("ibias", 1.0), "bias_pn": ("i_bias_p", 1.0), "bias_p": ("i_bias_p", 1.0),
    "vbn_src": ("i_vbn", 1.0), "vbn": ("i_vbn", 1.0), "vbn_low": ("i_vbn", 1.0),
    "vbp_sink": ("i_vbp", 1.0), "vbp": ("i_vbp", 1.0), "vbp_low": ("i_vbp", 1.0),
}
BRANCHES = ("i_pair", "i_cascode", "i_quiescent", "i_stack", "i_bias_p", "i_vbn", "i_vbp")

# Groups whose mismatch moves the input offset, with the device of each whose gate takes 1 mV in
# padim verify to check its term
GROUP_DEVICES = {"pair": "M1B", "top": "M3B", "mirror": "M6B"}

# Node solution
FIXED_NODES = ("VDD", "VSS", "INP", "OUT")
SETTLE_V = 1e-7
SETTLE_SPLIT = 1e-9         # of the tail current
SPLIT_RANGE = (0.02, 0.98)  # M1B's share of the tail current
SWEEPS = 200
DAMPING = 0.5
GRID_VDS = 0.025            # V, the least |VDS| of the tables

# Output current benches: the output held at these voltages, the input overdriven
SOURCE_AT = 0.9             # V
SINK_AT = 0.3               # V


def group_current(group, branches, ibias):
    if group == "top":
        return branches["i_pair"] + branches["i_cascode"]
    branch, factor = CURRENTS[group]
    return factor * (ibias if branch == "ibias" else branches[branch])


def group_currents(design, spec):
    return {group: group_current(group, design.currents, spec.ibias) for group in GROUPS}


# First cut
def first_cut(spec, tables, log=print):
    """Sizes by the gm/ID flow at the sizing corner

    A group of [start] gives finger_w and l, and one of density (A/um), gm_id or fingers. Each
    mirror family takes its reference's shape, and every member whole fingers in the ratio of its
    current. The diodes of each stack take the density at which their two VSG equal the output
    device's and the control device's at the design currents, so that the translinear loop sets
    i_quiescent at the sizing corner.
    """
    if spec.fold_draw:
        raise ModelError(f"{spec.path}: the class-AB model takes no fold_draw, but [design] sets {spec.fold_draw:g} A")
    start = spec.start
    unknown = set(start) - set(BRANCHES) - set(GROUPS) - {"cc", "rz_gm"}
    if unknown:
        raise ModelError(f"[start] has unknown keys {', '.join(sorted(unknown))}; it takes the branch currents "
                         f"{', '.join(BRANCHES)}, cc, rz_gm and the groups {', '.join(GROUPS)}")
    branches = {branch: start_number(start, branch) for branch in BRANCHES}
    currents = {group: group_current(group, branches, spec.ibias) for group in GROUPS}
    biaser = Biaser(tables, spec.table_corner(spec.sizing_corner))
    sizes = {}
    for group in GROUPS:
        entry = start.get(group)
        if entry is None:
            continue
        if not isinstance(entry, dict):
            raise ModelError(f"[start.{group}] is not a table")
        sizes[group] = start_sizes(biaser, group, entry, currents[group], log)

    family_fingers(FAMILIES, sizes, currents, log)
    lacking = [group for group in GROUPS if group not in sizes and not group.startswith("diode_")]
    if lacking:
        raise ModelError(f"[start] sizes no {', '.join(lacking)}")

    design = Design(sizes, start_number(start, "cc"), 0.0, dict(branches, ibias=spec.ibias))
    for side in ("p", "n"):
        design.sizes[f"diode_{side}"] = diode_sizes(design, spec, biaser, side, start.get(f"diode_{side}"))
        sizes = design.sizes[f"diode_{side}"]
        log(f"  diode_{side}   {sizes.finger_w:g} um / {sizes.length:g} um x {sizes.fingers} from the translinear "
            f"loop at {branches['i_quiescent'] * 1e6:g} uA")
    try:
        design.rz = nulling_resistor(design, spec, tables, start_number(start, "rz_gm"), whole=True)
    except CornerFailure as failure:
        raise ModelError(f"the first cut has no bias at the sizing corner {spec.sizing_corner}: {failure}") from None
    log(f"  Cc {design.cc * 1e12:g} pF twice, Rz {design.rz / 1e3:g} kOhm twice")
    return design


def start_sizes(biaser, group, entry, current, log):
    """One group's finger width, L and fingers from its [start] entry"""
    where = f"[start.{group}] "
    finger_w = kit.finger_width(start_number(entry, "finger_w", where))
    length = start_number(entry, "l", where)
    device = KINDS[group]
    kit.check_size(kit.device(device), length, finger_w)
    if group.startswith("diode_"):
        return Sizes(finger_w, length, 1)
    given = [key for key in ("fingers", "gm_id", "density") if key in entry]
    if len(given) != 1:
        raise ModelError(f"{where}must give one of fingers, gm_id and density, not {', '.join(given) or 'none'}")
    if given[0] == "fingers":
        sizes = Sizes(finger_w, length, int(start_number(entry, "fingers", where)))
        log(f"  {group:9} {finger_w:g} um / {length:g} um x {sizes.fingers} as given")
        return sizes
    if given[0] == "density":
        density = start_number(entry, "density", where)
    else:
        sign = polarity(device)
        table = biaser.table(device, finger_w)
        vgs = table.lookup_vgs(L=length, VDS=sign * 0.3, VSB=0.0, GM_ID=start_number(entry, "gm_id", where))
        density = table.lookup("ID_W", L=length, VGS=vgs, VDS=sign * 0.3, VSB=0.0)
    fingers = max(1, round(current / (density * finger_w)))
    log(f"  {group:9} {finger_w:g} um / {length:g} um x {fingers} at {density * 1e6:.4g} uA/um")
    return Sizes(finger_w, length, fingers)


def diode_sizes(design, spec, biaser, side, entry, whole=True):
    """Fingers of a stack's diodes that make the loop carry i_quiescent at the sizing corner

    The output device at its design current and 0.6 V, and the control device at half the
    cascode current and 0.2 V, give the sum of VSG that the two diodes must take at the stack's
    current; each diode takes half of it, at its own L from [start].
    """
    device = P if side == "p" else N
    out, control = design.sizes[f"out_{side}"], design.sizes[f"control_{side}"]
    shape = design.sizes.get(f"diode_{side}") or Sizes(kit.finger_width(start_number(entry, "finger_w")),
                                                      control.length, 1)
    currents = design.currents
    loop = (biaser.gate(device, out, currents["i_quiescent"], 0.6, 0, f"out_{side}")
            + biaser.gate(device, control, currents["i_cascode"] / 2, 0.2, 0, f"control_{side}"))
    table = biaser.table(device, shape.finger_w)
    sign = polarity(device)
    try:
        density = float(table.lookup("ID_W", L=shape.length, VGS=sign * loop / 2, VDS=sign * loop / 2, VSB=0.0))
    except TableError as error:
        raise CornerFailure(f"the diodes of the {side} stack at |VGS| {loop / 2:.3f} V: {error}") from None
    ideal = currents["i_stack"] / (density * shape.finger_w)
    return Sizes(shape.finger_w, shape.length, max(1, round(ideal)) if whole else ideal)


def nulling_resistor(design, spec, tables, factor, whole=False):
    """Rz as a multiple of 1 / (gm of both output devices) at the sizing corner"""
    biaser, nodes, _ = solve(design, spec, spec.sizing_corner, tables)
    total = 0.0
    for name in ("MPO", "MNO"):
        vgs, vds, vsb = device_bias(name, *ROWS[name][2:], nodes)
        total += biaser.point(KINDS[ROWS[name][1]], design.sizes[ROWS[name][1]], vgs, vds, vsb, name)["GM"]
    return float(f"{factor / total:.3g}") if whole else factor / total


ROWS = {row[0]: row for row in DEVICES}


class Triode(Biaser):
    """Lookups that reach below the tables' least |VDS|

    Below 25 mV a device is deep in triode, and its current, gm and gmb are taken in proportion to
    |VDS| from their values at 25 mV, with gds = ID / |VDS|.
    """

    def point(self, device, sizes, vgs, vds, vsb, name):
        if not 0 < vds < GRID_VDS:
            return super().point(device, sizes, vgs, vds, vsb, name)
        point = dict(super().point(device, sizes, vgs, GRID_VDS, vsb, name))
        scale = vds / GRID_VDS
        for quantity in ("ID", "GM", "GMB"):
            point[quantity] *= scale
        point["GDS"] = point["ID"] / vds
        return point


class Solver(Triode):
    """Lookups of the node iteration, held inside the tables' grid

    An iteration can pass through a bias off the grid on its way to one inside it, so each
    voltage is clamped to the grid here; the figures look every device up again unclamped. A
    |VDS| below the grid's least is held there unless the caller asks for the deep triode, as the
    diode stacks' sources do.
    """

    deep = False

    def point(self, device, sizes, vgs, vds, vsb, name):
        low = 1e-4 if self.deep else GRID_VDS
        return super().point(device, sizes, min(max(vgs, 0.0), 1.2), min(max(vds, low), 1.2),
                             min(max(vsb, 0.0), 0.4), name)


# Operating points
def self_cascode(biaser, device, upper, lower, current, name, guess=0.05):
    """Gate and middle node of a two-device cascode bias: the upper a diode, the lower in triode

    Both carry the current with a common gate. The middle node is found where the lower device,
    at the gate that the upper one needs, carries exactly the current.
    """
    def excess(middle):
        gate = middle + biaser.gate(device, upper, current, 0, middle, name, diode=True)
        return math.log(biaser.current(device, lower, gate, middle, 0, name)) - math.log(current), gate

    middle = max(guess, GRID_VDS)
    value, gate = excess(middle)
    before = (middle + 1e-3, excess(middle + 1e-3)[0])
    for _ in range(40):
        slope = (before[1] - value) / (before[0] - middle)
        if slope <= 0:
            raise CornerFailure(f"{name}: the cascode bias has no middle node for {current * 1e6:.3f} uA")
        step = max(-0.05, min(0.05, -value / slope))
        before = (middle, value)
        middle = max(GRID_VDS, middle + step)
        value, gate = excess(middle)
        if abs(step) < 1e-8:
            return gate, middle
    raise CornerFailure(f"{name}: the cascode bias did not settle")


def balance(biaser, sizes, nodes, fold, vdd, vout, rload, vcm):
    """The output devices' gates where the control devices carry the fold's current and the
    output devices carry equal currents, the output at rest

    XP is stepped by Newton on the control devices' current; at each XP the output nfet's gate
    takes the output pfet's current less the load's.
    """
    def state(xp):
        pfet = biaser.current(P, sizes["out_p"], vdd - xp, vdd - vout, 0, "MPO")
        need = pfet - (vout - vcm) / rload
        if need <= 0:
            raise CornerFailure(f"MPO carries {pfet * 1e6:.3g} uA, no more than the load takes")
        yn = biaser.gate(N, sizes["out_n"], need, vout, 0, "MNO", nodes["YN"])
        across = xp - yn
        if across < GRID_VDS:
            raise CornerFailure(f"the control devices have {across:.3f} V across them")
        control = (biaser.current(P, sizes["control_p"], xp - nodes["GP"], across, 0, "MCP")
                   + biaser.current(N, sizes["control_n"], nodes["GN"] - yn, across, 0, "MCN"))
        return math.log(control) - math.log(fold), yn

    xp = nodes["XP"]
    value, yn = state(xp)
    before = (xp + 1e-3, state(xp + 1e-3)[0])
    for _ in range(60):
        slope = (before[1] - value) / (before[0] - xp)
        if slope <= 0:
            raise CornerFailure("the control devices' current does not rise with XP")
        step = max(-0.05, min(0.05, -value / slope))
        before = (xp, value)
        xp += step
        value, yn = state(xp)
        nodes["YN"] = yn
        if abs(step) < 1e-8:
            return xp, yn
    raise CornerFailure("the output gates did not settle")


def stack(biaser, source_device, source, gate, diode_device, diode, vdd, source_name, first_name, second_name):
    """A diode stack fed by a current source: the source's |VDS|, the first diode's |VGS| and the current

    The two diodes share the supply less the source's |VDS|. Where the stack leaves the source
    less than the tables' least |VDS|, the source works deep in triode and sets a smaller current.
    """
    def diodes(current):
        first = biaser.gate(diode_device, diode, current, 0, 0, first_name, diode=True)
        return first, first + biaser.gate(diode_device, diode, current, 0, 0, second_name, first, diode=True)

    def source_current(across):
        biaser.deep = True
        try:
            return biaser.current(source_device, source, gate, across, 0, source_name)
        finally:
            biaser.deep = False

    # A current below the diodes' leakage at VGS = 0 leaves them no drop to speak of
    def excess(across):
        try:
            return vdd - across - diodes(source_current(across))[1]
        except CornerFailure:
            return vdd - across

    if excess(1e-4) <= 0:
        raise CornerFailure(f"{source_name}: the diodes {first_name} and {second_name} need more than the supply")
    across = brentq(excess, 1e-4, vdd - 0.05, xtol=1e-7)
    current = source_current(across)
    return across, diodes(current)[0], current


def bias_network(biaser, spec, sizes, nodes, currents):
    """The bias nodes, which no node of the signal path moves, iterated until they settle"""
    vdd = spec.supply
    names = ("IBIAS", "PB", "VBN", "VBNS", "VBP", "VBPS", "GP", "D1", "GN", "E1")
    for sweep in range(SWEEPS):
        old = {name: nodes[name] for name in names}

        # Reference mirrors from IBIAS
        nodes["IBIAS"] = biaser.gate(N, sizes["bias_n"], spec.ibias, 0, 0, "MB1", nodes["IBIAS"], diode=True)
        vgs_n = nodes["IBIAS"]
        currents["bias_p"] = biaser.current(N, sizes["bias_pn"], vgs_n, nodes["PB"], 0, "MB2")
        vsg_p = biaser.gate(P, sizes["bias_p"], currents["bias_p"], 0, 0, "MB3", vdd - nodes["PB"], diode=True)
        nodes["PB"] = vdd - vsg_p

        # Cascode gates from the two-device biases
        currents["vbn"] = biaser.current(P, sizes["vbn_src"], vsg_p, vdd - nodes["VBN"], 0, "MB4")
        nodes["VBN"], nodes["VBNS"] = self_cascode(biaser, N, sizes["vbn"], sizes["vbn_low"], currents["vbn"],
                                                   "MB5", nodes["VBNS"])
        currents["vbp"] = biaser.current(N, sizes["vbp_sink"], vgs_n, nodes["VBP"], 0, "MB6")
        gate, middle = self_cascode(biaser, P, sizes["vbp"], sizes["vbp_low"], currents["vbp"], "MB7",
                                    vdd - nodes["VBPS"])
        nodes["VBP"], nodes["VBPS"] = vdd - gate, vdd - middle

        # Diode stacks of the control gates
        drop, upper, currents["stack_n"] = stack(biaser, N, sizes["stack_n"], vgs_n, P, sizes["diode_p"], vdd, "MSN",
                                                 "MDP1", "MDP2")
        nodes["D1"], nodes["GP"] = vdd - upper, drop
        drop, lower, currents["stack_p"] = stack(biaser, P, sizes["stack_p"], vsg_p, N, sizes["diode_n"], vdd, "MSP",
                                                 "MDN1", "MDN2")
        nodes["E1"], nodes["GN"] = lower, vdd - drop
        if settled(nodes, old, sweep, names):
            return
    raise CornerFailure(f"the bias nodes did not settle in {SWEEPS} sweeps")


def cascode_source(biaser, sizes, nodes, current, vdd):
    """FB, where M4B carries a current into XP; M4B may sit deep in triode"""
    def excess(fb):
        return math.log(biaser.current(P, sizes["pcas"], fb - nodes["VBP"], fb - nodes["XP"], vdd - fb, "M4B")
                        / current)

    biaser.deep = True
    try:
        low, high = nodes["XP"] + 1e-4, vdd
        if excess(high) < 0:
            raise CornerFailure(f"M4B cannot carry {current * 1e6:.3f} uA into XP at {nodes['XP']:.3f} V even "
                                "with its source at VDD")
        return brentq(excess, low, high, xtol=1e-9)
    finally:
        biaser.deep = False


def solve(design, spec, corner, tables, guess=None):
    """Node voltages and device currents at one corner, iterated until they settle"""
    biaser = Solver(tables, spec.table_corner(corner))
    vdd, vcm = spec.supply, spec.common_mode
    sizes = design.sizes

    nodes = {"VDD": vdd, "VSS": 0.0, "INP": vcm, "INN": vcm, "OUT": vcm, "IBIAS": 0.45, "PB": vdd - 0.5,
             "VBN": 0.55, "VBNS": 0.1, "VBP": vdd - 0.55, "VBPS": vdd - 0.1, "TAIL": 0.15, "FA": vdd - 0.2,
             "FB": vdd - 0.2, "A": 0.4, "XA": 0.15, "XB": 0.15, "XP": vdd - 0.35, "YN": 0.35, "GP": 0.3,
             "D1": vdd - 0.4, "GN": vdd - 0.3, "E1": 0.4}
    if guess:
        nodes.update({name: value for name, value in guess.items() if name in nodes and name not in FIXED_NODES})
    currents = {}
    bias_network(biaser, spec, sizes, nodes, currents)
    vgs_n, vsg_p = nodes["IBIAS"], vdd - nodes["PB"]
    split = 0.5
    if guess and "INN" in guess and "TAIL" in guess:
        # Start the pair's split where the guess's gate voltages put it
        tail = guess["TAIL"]
        side_a = biaser.current(N, sizes["pair"], guess["INN"] - tail, guess["FA"] - tail, tail, "M1A")
        side_b = biaser.current(N, sizes["pair"], vcm - tail, guess["FB"] - tail, tail, "M1B")
        split = min(max(side_b / (side_a + side_b), SPLIT_RANGE[0]), SPLIT_RANGE[1])
    for sweep in range(SWEEPS):
        old = dict(nodes)

        # Tail and the pair's split, which the loop sets so that the fold's two sides carry the
        # mirror's current; INN follows as the loop's input
        currents["tail"] = biaser.current(N, sizes["tail"], vgs_n, nodes["TAIL"], 0, "MT")
        pair_b = split * currents["tail"]
        pair_a = currents["tail"] - pair_b
        vgs_1 = biaser.gate(N, sizes["pair"], pair_b, nodes["FB"] - nodes["TAIL"], nodes["TAIL"], "M1B",
                            vcm - nodes["TAIL"])
        nodes["TAIL"] = vcm - vgs_1
        nodes["INN"] = nodes["TAIL"] + biaser.gate(N, sizes["pair"], pair_a, nodes["FA"] - nodes["TAIL"],
                                                   nodes["TAIL"], "M1A", nodes["INN"] - nodes["TAIL"])
        currents["pairA"], currents["pairB"] = pair_a, pair_b

        # Side A sets the mirror's gate
        top_a = biaser.current(P, sizes["top"], vsg_p, vdd - nodes["FA"], 0, "M3A")
        cascode_a = top_a - pair_a
        if cascode_a <= 0:
            raise CornerFailure(f"M3A gives {top_a * 1e6:.3f} uA, no more than M1A's {pair_a * 1e6:.3f} uA, so "
                                "the cascode M4A carries no current")
        nodes["FA"] = nodes["VBP"] + biaser.gate(P, sizes["pcas"], cascode_a, nodes["FA"] - nodes["A"],
                                                 vdd - nodes["FA"], "M4A", nodes["FA"] - nodes["VBP"])
        nodes["XA"] = nodes["VBN"] - biaser.gate(N, sizes["ncas"], cascode_a, nodes["A"] - nodes["XA"], nodes["XA"],
                                                 "M5A", nodes["VBN"] - nodes["XA"])
        nodes["A"] = biaser.gate(N, sizes["mirror"], cascode_a, nodes["XA"], 0, "M6A", nodes["A"])

        # Side B carries the mirror's current through M5B, the control devices and M4B
        cascode_b = biaser.current(N, sizes["mirror"], nodes["A"], nodes["XB"], 0, "M6B")
        nodes["XP"], nodes["YN"] = balance(biaser, sizes, nodes, cascode_b, vdd, vcm, spec.rload, vcm)
        nodes["XB"] = nodes["VBN"] - biaser.gate(N, sizes["ncas"], cascode_b, nodes["YN"] - nodes["XB"], nodes["XB"],
                                                 "M5B", nodes["VBN"] - nodes["XB"])
        nodes["FB"] = cascode_source(biaser, sizes, nodes, cascode_b, vdd)
        biaser.deep = True
        top_b = biaser.current(P, sizes["top"], vsg_p, vdd - nodes["FB"], 0, "M3B")
        biaser.deep = False
        currents.update(topA=top_a, topB=top_b, cascodeA=cascode_a, cascodeB=cascode_b)

        # Move the split half way towards what M3B leaves for M1B, inside the tail
        new_split = min(max((top_b - cascode_b) / currents["tail"], SPLIT_RANGE[0]), SPLIT_RANGE[1])
        moved = abs(new_split - split)
        split += DAMPING * (new_split - split)

        # Stop when no node moves, and damp a solution that keeps swinging
        if settled(nodes, old, sweep) and moved < SETTLE_SPLIT:
            break
    else:
        moving = sorted((name for name in nodes if abs(nodes[name] - old[name]) >= SETTLE_V),
                        key=lambda name: -abs(nodes[name] - old[name]))
        raise CornerFailure(f"the node voltages did not settle in {SWEEPS} sweeps: {', '.join(moving)} still move")

    currents["quiescent"] = biaser.current(P, sizes["out_p"], vdd - nodes["XP"], vdd - vcm, 0, "MPO")
    currents["control_p"] = biaser.current(P, sizes["control_p"], nodes["XP"] - nodes["GP"],
                                           nodes["XP"] - nodes["YN"], 0, "MCP")
    return biaser, nodes, currents


# Output current
def triode_vds(biaser, device, sizes, vgs, current, vsb, name):
    """|VDS| at which a device at a gate voltage carries a current, below saturation

    Below the tables' least |VDS| the current is taken as proportional to |VDS|.
    """
    floor = biaser.current(device, sizes, vgs, GRID_VDS, vsb, name)
    if current <= floor:
        return GRID_VDS * current / floor
    if biaser.current(device, sizes, vgs, 1.2, vsb, name) < current:
        raise CornerFailure(f"{name} at |VGS| {vgs:.3f} V cannot carry {current * 1e6:.3g} uA")
    return brentq(lambda vds: math.log(biaser.current(device, sizes, vgs, vds, vsb, name) / current),
                  GRID_VDS, 1.2, xtol=1e-6)


def output_currents(design, spec, biaser, nodes, currents):
    """Current that the output sources at 0.9 V and sinks at 0.3 V with the input overdriven

    With the pair switched to one side, the fold's other side gives its cascode current less the
    tail's, and the devices that the mirror or the top source would drive harder leave saturation
    until they carry it; the output device's gate ends where that chain of triode drops puts it.
    """
    sizes = design.sizes
    vdd = spec.supply
    tail = currents["tail"]

    # Source: M1B takes the tail, M4B keeps the rest of its top source's current, and the nfet
    # chain below YN squeezes down to it
    short = currents["topB"] - tail
    if short <= 0:
        gate_p = 0.0
    else:
        xb = triode_vds(biaser, N, sizes["mirror"], nodes["A"], short, 0, "M6B")
        yn = xb + triode_vds(biaser, N, sizes["ncas"], nodes["VBN"] - xb, short, xb, "M5B")
        gate_p = yn + triode_vds(biaser, N, sizes["control_n"], nodes["GN"] - yn, short, 0, "MCN")
    source = biaser.current(P, sizes["out_p"], vdd - gate_p, vdd - SOURCE_AT, 0, "MPO")

    # Sink: M1A takes the tail, the mirror copies what M4A keeps, and the pfet chain above XP
    # squeezes down to it
    short = currents["topA"] - tail
    if short <= 0:
        gate_n = vdd
    else:
        fb = vdd - triode_vds(biaser, P, sizes["top"], vdd - nodes["PB"], short, 0, "M3B")
        xp = fb - triode_vds(biaser, P, sizes["pcas"], fb - nodes["VBP"], short, vdd - fb, "M4B")
        gate_n = xp - triode_vds(biaser, P, sizes["control_p"], xp - nodes["GP"], short, 0, "MCP")
    sink = biaser.current(N, sizes["out_n"], gate_n, SINK_AT, 0, "MNO")
    return source, sink, gate_p, gate_n


# Figures of one corner
def figures(design, spec, corner, tables, pelgrom, guess=None):
    """Every predicted figure of one corner, or the reason that it has none"""
    result = Corner(corner)
    try:
        biaser, nodes, currents = solve(design, spec, corner, tables, guess)
    except CornerFailure as failure:
        result.failure = str(failure)
        return result
    result.nodes, result.currents = nodes, currents
    biaser = Triode(tables, spec.table_corner(corner))

    # Operating point of every device at its node voltages
    try:
        points = device_points(biaser, DEVICES, design.sizes, nodes)
        source, sink, gate_p, gate_n = output_currents(design, spec, biaser, nodes, currents)
    except CornerFailure as failure:
        result.failure = str(failure)
        return result
    result.points = points
    slack_device = min((name for name in points if name not in TRIODE), key=lambda name: points[name]["SLACK"])

    # Gains, with the share of the pair's current that the cascode passes from the folding node
    gm1 = points["M1B"]["GM"]
    r_up, r_down, share = fold_resistances(points)
    follow = points["MCP"]["GM"] / points["MCN"]["GM"]
    a1 = gm1 * share / (1 / r_up + follow / r_down)
    out_p, out_n = points["MPO"], points["MNO"]
    a2 = (out_p["GM"] + follow * out_n["GM"]) / (out_p["GDS"] + out_n["GDS"] + 1 / spec.rload)

    try:
        gain, margins, unity, gain_margins = loop_figures(design, spec, points)
    except smallsignal.NetworkError as error:
        result.failure = f"the loop gain has no margin: {error}"
        return result

    # Offset, term by term at the corner's temperature
    temp = kit.corner(spec.table_corner(corner)).temp
    referral = {"pair": 1.0, "top": 1.0, "mirror": 1 / share}
    terms = offset_terms(pelgrom, KINDS, GROUP_DEVICES, design.sizes, points, referral, temp)
    offset = math.sqrt(sum(value ** 2 for value in terms.values()))

    # Supply current from VDD, IBIAS included
    supply = (currents["topA"] + currents["topB"] + currents["quiescent"] + currents["bias_p"] + currents["vbn"]
              + currents["vbp"] + currents["stack_n"] + currents["stack_p"] + spec.ibias)

    result.figures = {
        "dc_gain_db": 20 * math.log10(gain),
        "a1_db": 20 * math.log10(a1),
        "a2_db": 20 * math.log10(a2),
        "gbw_mhz": gm1 * share / (2 * math.pi * 2 * design.cc) / 1e6,
        "offset_mv": offset,
        "supply_ua": supply * 1e6,
        "quiescent_ua": currents["quiescent"] * 1e6,
        "control_p_ua": currents["control_p"] * 1e6,
        "source_ua_0p9": source * 1e6,
        "sink_ua_0p3": sink * 1e6,
        "source_vsg_v": spec.supply - gate_p,
        "sink_vgs_v": gate_n,
        "slack_mv": points[slack_device]["SLACK"] * 1e3,
        "gm1_us": gm1 * 1e6,
        "folding_share": share,
        "gm_out_us": (out_p["GM"] + out_n["GM"]) * 1e6,
        "systematic_offset_mv": (nodes["INN"] - nodes["INP"]) * 1e3,
    }
    for key, margin in margins.items():
        result.figures[f"pm_deg_{key}"] = margin
        result.figures[f"unity_mhz_{key}"] = unity[key] / 1e6
        result.figures[f"gain_margin_db_{key}"] = gain_margins[key]
    result.terms = terms
    result.terms["slack_device"] = slack_device
    return result


def network(design, spec, points, load):
    """Node equations of the op-amp with a load, driven at INN

    OUT carries the load, rload to the mid-supply (an AC ground) and the gate of a replica's M1A,
    whose source follows half of it, as the bench's loop break has it.
    """
    nodes = dict.fromkeys(node for row in DEVICES for node in row[3:7])
    net = smallsignal.Network([*nodes, "CZP", "CZN"], grounds=("VDD", "VSS", "INP"))
    for name, group, device, drain, gate, source, bulk in DEVICES:
        net.device(drain, gate, source, points[name], bulk=source if name in OWN_WELL else None)
    first = points["M1A"]
    replica = first["CGG"] + first["CGDO"] + first["CGSO"] - (first["CGS"] + first["CGSO"]) / 2
    net.admittance("OUT", "VSS", conductance=1 / spec.rload, capacitance=load + replica)
    for middle, into in (("CZP", "FB"), ("CZN", "XB")):
        net.admittance(into, middle, conductance=1 / design.rz if design.rz > 0 else 1e3)
        net.admittance(middle, "OUT", capacitance=design.cc)
    net.drive("INN")
    return net


def loop_figures(design, spec, points):
    """DC gain, and unity-gain frequency, phase margin and gain margin at each load, from the node equations"""
    margins, unity, gain_margins = {}, {}, {}
    gain = None
    for load in spec.cload:
        net = network(design, spec, points, load)
        if gain is None:
            gain = float(abs(net.response([1e-3], "OUT")[0]))
        frequency, margin = smallsignal.crossover(lambda grid: -net.response(grid, "OUT"))
        margins[load_key(load)] = margin
        unity[load_key(load)] = frequency
        gain_margins[load_key(load)] = smallsignal.gain_margin(lambda grid: -net.response(grid, "OUT"))[1]
    return gain, margins, unity, gain_margins


FIXED_FIGURES = ("dc_gain_db", "a1_db", "a2_db", "gbw_mhz", "offset_mv", "supply_ua", "quiescent_ua",
                 "control_p_ua", "source_ua_0p9", "sink_ua_0p3", "source_vsg_v", "sink_vgs_v", "slack_mv",
                 "gm1_us", "folding_share", "gm_out_us", "systematic_offset_mv")


def figure_names(spec):
    """Every figure that the model gives for a spec"""
    return shared_figure_names(spec, FIXED_FIGURES)


# The search holds the headroom row at every device, because its least switches between devices
SPLIT_FIGURES = {"slack_mv": lambda result: [result.points[name]["SLACK"] * 1e3 if name not in TRIODE
                                             else 1e3 for name, *_ in DEVICES]}


# Search variables: the density of one group of each family and of the lone groups at the sizing
# corner, the L of the output devices, the cascode and quiescent currents and Cc. The pair stays as
# drawn, the diodes follow the loop and Rz is rz_gm over both output devices' gm.
DENSITY_GROUPS = ("top", "pcas", "ncas", "mirror", "control_p", "control_n", "out_p", "out_n")
LENGTH_GROUPS = ("out_p", "out_n")
SEARCH_CURRENTS = {"i_cascode": (1.0e-6, 4.0e-6), "i_quiescent": (2.0e-6, 16e-6)}
CC_RANGE = (0.3e-12, 5e-12)
CC_GRID = 0.01e-12              # F


def members(group):
    """The groups that share a group's density and L: its mirror family, or the group alone"""
    for family in FAMILIES.values():
        if group in family:
            return family
    return (group,)


def search_variables(design, spec, tables):
    """The search's variables at the first cut, with their bounds"""
    return sized_variables(design, spec, tables, KINDS, group_currents(design, spec), LENGTH_GROUPS,
                           DENSITY_GROUPS, SEARCH_CURRENTS, CC_RANGE, "compensation, each of two")


def design_at(values, base, spec, tables, rz_gm, whole=False):
    """A design from the search's values; fingers are continuous unless whole"""
    currents = dict(base.currents)
    currents.update({branch: values[branch] for branch in SEARCH_CURRENTS})
    design = Design(dict(base.sizes), values["cc"], 0.0, currents)
    sizes_at(values, base, design, group_currents(design, spec), DENSITY_GROUPS, members, whole)
    biaser = Biaser(tables, spec.table_corner(spec.sizing_corner))
    for side in ("p", "n"):
        design.sizes[f"diode_{side}"] = diode_sizes(design, spec, biaser, side, None, whole)
    if whole:
        design.cc = float(f"{round(design.cc / CC_GRID) * CC_GRID:.4g}")
    design.rz = nulling_resistor(design, spec, tables, rz_gm, whole)
    return design


# Hooks of padim verify
PROBE_NODES = ("tail", "fa", "fb", "a", "xa", "xb", "xp", "yn", "gp", "d1", "gn", "e1", "pb", "vbn", "vbns",
               "vbp", "vbps")

# Internal node of the first stage's gain, read against INN
GAIN_NODES = {"a1": "xp"}

# Output current benches: the input overdriven by this much each way
OVERDRIVE = 0.2             # V


# The core's figures but its noise, and the output stage's own before the slack
COMPARED = (
    *(entry for entry in CORE_COMPARED if entry[0] not in ("noise_nv", "slack_mv")),
    ("quiescent_ua", "quiescent_ua", None, "uA"),
    ("source_ua_0p9", "source_ua_0p9", None, "uA"),
    ("sink_ua_0p3", "sink_ua_0p3", None, "uA"),
    ("source_vsg_v", "source_vsg_v", None, "V"),
    ("sink_vgs_v", "sink_vgs_v", None, "V"),
    ("slack_mv", "slack_mv", None, "mV"),
)


def passives(design):
    return [f"rzp FB CZP {design.rz:g}", f"ccp CZP OUT {design.cc:g}",
            f"rzn XB CZN {design.rz:g}", f"ccn CZN OUT {design.cc:g}"]


def bench(spec):
    """Two more op-amps on supplies of their own, inputs overdriven, outputs held at 0.9 V and 0.3 V"""
    high, low = spec.common_mode + OVERDRIVE, spec.common_mode - OVERDRIVE
    netlist = ["* Output current: the output held by a source, the input overdriven",
               f"vdd_source vdd_source 0 {spec.supply:g}",
               f"ibias_source vdd_source ibias_source {spec.ibias:g}",
               f"vp_source inp_source 0 {high:g}",
               f"vn_source inn_source 0 {low:g}",
               "x3 inp_source inn_source out_source ibias_source vdd_source 0 core",
               f"vout_source out_source 0 {SOURCE_AT:g}",
               f"vdd_sink vdd_sink 0 {spec.supply:g}",
               f"ibias_sink vdd_sink ibias_sink {spec.ibias:g}",
               f"vp_sink inp_sink 0 {low:g}",
               f"vn_sink inn_sink 0 {high:g}",
               "x4 inp_sink inn_sink out_sink ibias_sink vdd_sink 0 core",
               f"vout_sink out_sink 0 {SINK_AT:g}"]
    control = ["let source_ua = i(vout_source) * 1e6", 'echo "source_ua = $&source_ua"',
               "let sink_ua = -i(vout_sink) * 1e6", 'echo "sink_ua = $&sink_ua"',
               "let source_vsg = v(vdd_source) - v(x3.xp)", 'echo "source_vsg = $&source_vsg"',
               "let sink_vgs = v(x4.yn)", 'echo "sink_vgs = $&sink_vgs"']
    return netlist, control


def measure(values):
    """The quiescent current, both output currents and the output gates that carry them"""
    return {"quiescent_ua": abs(values["id_mpo"]) * 1e6, "source_ua_0p9": values["source_ua"],
            "sink_ua_0p3": values["sink_ua"], "source_vsg_v": values["source_vsg"],
            "sink_vgs_v": values["sink_vgs"]}


def hand_checks(spec, design, values, simulated):
    """DC gain and gain-bandwidth product from a corner's op run, each with its simulated value

    The control devices carry a bounded current between the output gates, so gm(MCP) v(XP) and
    gm(MCN) v(YN) stay nearly equal, and YN follows XP by gm(MCP) / gm(MCN). The fold's two
    output resistances and the output devices take the gates' signals in that ratio. Each
    compensation capacitor feeds its cascode's source, so the two act in parallel on gm1.
    """
    points = run_points(values, ("M1B", "M3B", "M4B", "M5B", "M6B"))
    r_up, r_down, share = fold_resistances(points)
    follow = values["gm_mcp"] / values["gm_mcn"]
    a1 = values["gm_m1b"] * share / (1 / r_up + follow / r_down)
    a2 = (values["gm_mpo"] + follow * values["gm_mno"]) / (values["gds_mpo"] + values["gds_mno"] + 1 / spec.rload)
    gbw = values["gm_m1b"] * share / (2 * math.pi * 2 * design.cc) / 1e6
    return [("gbw_mhz", gbw, simulated["gbw_mhz"]), ("dc_gain", a1 * a2, simulated["dc_gain"])]
