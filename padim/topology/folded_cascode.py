"""Folded-cascode core op-amp"""

import math
from dataclasses import dataclass, field

import numpy as np

from padim import kit, mismatch, passives as passive_devices, smallsignal
from padim.table import TableError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Devices: name, group, device, drain, gate, source, bulk
DEVICES = (
    ("M1A", "pair", "nfet_01v8_lvt", "FA", "INN", "TAIL", "VSS"),
    ("M1B", "pair", "nfet_01v8_lvt", "FB", "INP", "TAIL", "VSS"),
    ("MT", "tail", "nfet_01v8_lvt", "TAIL", "IBIAS", "VSS", "VSS"),
    ("M3A", "top", "pfet_01v8_lvt", "FA", "PB", "VDD", "VDD"),
    ("M3B", "top", "pfet_01v8_lvt", "FB", "PB", "VDD", "VDD"),
    ("M4A", "pcas", "pfet_01v8_lvt", "A", "VBP", "FA", "VDD"),
    ("M4B", "pcas", "pfet_01v8_lvt", "B", "VBP", "FB", "VDD"),
    ("M5A", "ncas", "nfet_01v8_lvt", "A", "VBN", "XA", "VSS"),
    ("M5B", "ncas", "nfet_01v8_lvt", "B", "VBN", "XB", "VSS"),
    ("M6A", "mirror", "nfet_01v8_lvt", "XA", "A", "VSS", "VSS"),
    ("M6B", "mirror", "nfet_01v8_lvt", "XB", "A", "VSS", "VSS"),
    ("M7", "stage2", "nfet_01v8_lvt", "OUT", "B", "VSS", "VSS"),
    ("M8", "load2", "pfet_01v8_lvt", "OUT", "PB", "VDD", "VDD"),
    ("MB1", "bias_n", "nfet_01v8_lvt", "IBIAS", "IBIAS", "VSS", "VSS"),
    ("MB2", "bias_pn", "nfet_01v8_lvt", "PB", "IBIAS", "VSS", "VSS"),
    ("MB3", "bias_p", "pfet_01v8_lvt", "PB", "PB", "VDD", "VDD"),
    ("MB4", "vbn_src", "pfet_01v8_lvt", "VBN", "PB", "VDD", "VDD"),
    ("MB5", "vbn", "nfet_01v8_lvt", "VBN", "VBN", "VSS", "VSS"),
    ("MB6", "vbp_sink", "nfet_01v8_lvt", "VBP", "IBIAS", "VSS", "VSS"),
    ("MB7", "vbp", "pfet_01v8_lvt", "VBP", "VBP", "VDD", "VDD"),
)
PORTS = ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS")
TITLE = "Core op-amp"
GROUPS = tuple(dict.fromkeys(group for _, group, *_ in DEVICES))

# Mirror families share finger width and L with their reference, the first group of each
FAMILIES = {
    "nbias": ("bias_n", "tail", "bias_pn", "vbp_sink"),
    "pbias": ("bias_p", "top", "load2", "vbn_src"),
    "mirror": ("mirror", "stage2"),
}

# Design currents of each group, from the branch currents of [start]
CURRENTS = {
    "pair": "i_pair", "tail": "2 i_pair", "top": "i_pair + i_cascode", "pcas": "i_cascode",
    "ncas": "i_cascode", "mirror": "i_cascode", "stage2": "i_stage2", "load2": "i_stage2",
    "bias_n": "ibias", "bias_pn": "i_bias_p", "bias_p": "i_bias_p", "vbn_src": "i_vbn", "vbn": "i_vbn",
    "vbp_sink": "i_vbp", "vbp": "i_vbp",
}
BRANCHES = ("i_pair", "i_cascode", "i_stage2", "i_bias_p", "i_vbn", "i_vbp")

# Groups whose mismatch moves the input offset, with the device of each whose gate takes 1 mV in
# padim verify to check its term
GROUP_DEVICES = {"pair": "M1B", "top": "M3B", "mirror": "M6B"}

# Devices whose thermal noise is counted, a pair of each
NOISE_GROUPS = ("pair", "top", "mirror")

# Node solution
FIXED_NODES = ("VDD", "VSS", "INP", "INN", "OUT")
SETTLE_V = 1e-7
SWEEPS = 200
DAMP_AFTER = 50
DAMPING = 0.5


class ModelError(RuntimeError):
    pass


class CornerFailure(RuntimeError):
    """A corner that the model cannot bias: a device out of saturation or a node off the grid"""


@dataclass
class Sizes:
    finger_w: float
    length: float
    fingers: int

    @property
    def width(self):
        return self.finger_w * self.fingers

    @property
    def area(self):
        return self.finger_w * self.fingers * self.length


@dataclass
class Design:
    sizes: dict                  # group -> Sizes
    cc: float                    # F at the sizing corner
    rz: float                    # Ohm at the sizing corner
    currents: dict = field(default_factory=dict)   # branch -> A, the design intent
    cc_plate: float = 0.0        # um, side of each square MiM plate of Cc
    cc_mult: int = 0             # plates in parallel
    rz_length: float = 0.0       # um, body of the one res_high_po_0p69 unit of Rz

    def device(self, group):
        return self.sizes[group]


def polarity(device):
    return kit.device(device).polarity


def group_current(group, branches, ibias):
    values = dict(branches, ibias=ibias)
    expression = CURRENTS[group]
    if expression == "2 i_pair":
        return 2 * values["i_pair"]
    if expression == "i_pair + i_cascode":
        return values["i_pair"] + values["i_cascode"]
    return values[expression]


# First cut
def start_number(start, key, where="[start] "):
    value = start.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ModelError(f"{where}{key} must be a number above 0, not {value!r}")
    return float(value)


def first_cut(spec, tables, log=print):
    """Sizes by the usual gm/ID flow at the sizing corner: W from ID/W at each group's gm/ID and L

    A group of [start] gives finger_w and l, and either gm_id or fingers (as drawn). The reference
    of a mirror family takes the family's finger width, L and density, and every member then
    takes whole fingers in the ratio of its current.
    """
    start = spec.start
    unknown = set(start) - set(BRANCHES) - set(GROUPS) - {"cc", "rz_gm"}
    if unknown:
        raise ModelError(f"[start] has unknown keys {', '.join(sorted(unknown))}; it takes the branch currents "
                         f"{', '.join(BRANCHES)}, cc, rz_gm and the groups {', '.join(GROUPS)}")
    branches = {branch: start_number(start, branch) for branch in BRANCHES}
    currents = {group: group_current(group, branches, spec.ibias) for group in GROUPS}
    corner = spec.table_corner(spec.sizing_corner)
    devices = dict((row[1], row[2]) for row in DEVICES)
    sizes = {}
    for group in GROUPS:
        entry = start.get(group)
        if entry is None:
            continue
        if not isinstance(entry, dict):
            raise ModelError(f"[start.{group}] is not a table")
        where = f"[start.{group}] "
        finger_w = kit.finger_width(start_number(entry, "finger_w", where))
        length = start_number(entry, "l", where)
        kit.check_size(kit.device(devices[group]), length, finger_w)
        if ("fingers" in entry) == ("gm_id" in entry):
            raise ModelError(f"{where}gives {'both' if 'fingers' in entry else 'neither'} of fingers and gm_id")
        if "fingers" in entry:
            sizes[group] = Sizes(finger_w, length, int(start_number(entry, "fingers", where)))
            log(f"  {group:9} {finger_w:g} um / {length:g} um x {sizes[group].fingers} as given")
            continue
        gm_id = start_number(entry, "gm_id", where)
        table = tables.get(devices[group], corner, finger_w)
        sign = polarity(devices[group])
        diode = group in ("vbn", "vbp")
        vds = 0.3
        for _ in range(4 if diode else 1):
            vgs = table.lookup_vgs(L=length, VDS=sign * vds, VSB=0.0, GM_ID=gm_id)
            vds = abs(vgs) if diode else vds
        density = table.lookup("ID_W", L=length, VGS=vgs, VDS=sign * vds, VSB=0.0)
        fingers = max(1, round(currents[group] / (density * finger_w)))
        sizes[group] = Sizes(finger_w, length, fingers)
        log(f"  {group:9} {finger_w:g} um / {length:g} um x {fingers} from gm/ID {gm_id:g} "
            f"({density * 1e6:.4g} uA/um at |VGS| {abs(vgs):.3f} V)")

    family_fingers(FAMILIES, sizes, currents, log)

    design = Design(sizes, start_number(start, "cc"), 0.0, dict(branches, ibias=spec.ibias))

    # Nulling resistor as a multiple of 1/gm2 at the sizing corner
    factor = start_number(start, "rz_gm")
    try:
        design.rz = nulling_resistor(design, spec, tables, factor, whole=True)
    except CornerFailure as failure:
        raise ModelError(f"the first cut has no bias at the sizing corner {spec.sizing_corner}: {failure}") from None
    draw_passives(design, spec, tables, whole=True)
    log(f"  Cc {design.cc * 1e12:g} pF ({design.cc_mult} MiM plates of {design.cc_plate:g} um), Rz "
        f"{design.rz / 1e3:g} kOhm ({design.rz_length:g} um of res_high_po_0p69; {factor:g} / gm2 at "
        f"{spec.sizing_corner})")
    return design


def family_fingers(families, sizes, currents, log=print):
    """Each mirror family in whole fingers from the one group of it that [start] sizes

    The reference takes the family's shape and the count that lets every member round within 5 %
    of its current, and the members take whole fingers in the ratio of their currents.
    """
    for family, members in families.items():
        anchors = [member for member in members if member in sizes]
        if len(anchors) != 1:
            raise ModelError(f"[start] must size exactly one group of the {family} family "
                             f"({', '.join(members)}), not {len(anchors)}")
        anchor = anchors[0]
        reference = members[0]
        shape = sizes[anchor]
        asked = shape.fingers
        count = reference_fingers(asked * currents[reference] / currents[anchor],
                                  [currents[member] / currents[reference] for member in members[1:]])
        sizes[reference] = Sizes(shape.finger_w, shape.length, count)
        drawn = count if anchor == reference else max(1, round(count * currents[anchor] / currents[reference]))
        if abs(drawn - asked) > max(1, 0.5 * asked):
            raise ModelError(f"the {family} family cannot hold {anchor}'s gm/ID: it asks for {asked} fingers, "
                             f"but {reference} x {count} at {currents[reference] * 1e6:g} uA gives {drawn}; "
                             f"change the gm/ID or the branch currents")
        for member in members[1:]:
            fingers = max(1, round(count * currents[member] / currents[reference]))
            sizes[member] = Sizes(shape.finger_w, shape.length, fingers)
            ratio = fingers / count * currents[reference] / currents[member]
            log(f"  {member:9} {shape.finger_w:g} um / {shape.length:g} um x {fingers}, mirrored from "
                f"{reference} x {count} ({ratio:.3f} of its design current)")


def reference_fingers(ideal, ratios, tolerance=0.05):
    """Fingers of a mirror reference nearest an ideal count whose members round within a tolerance

    Counts from one to four times the ideal one are tried. Of those whose members all take whole
    fingers within the tolerance of their currents, the one nearest the ideal count is taken;
    where none does, the one of least error.
    """
    def error(count):
        return max((abs(max(1, round(count * ratio)) / (count * ratio) - 1) for ratio in ratios), default=0.0)

    counts = range(1, 4 * max(1, round(ideal)) + 1)
    good = [count for count in counts if error(count) <= tolerance]
    if good:
        return min(good, key=lambda count: (abs(count - ideal), count))
    return min(counts, key=lambda count: (error(count), abs(count - ideal)))


# Search variables: the current density of one group of each mirror family and of each lone
# group at the sizing corner, the L of four groups, three branch currents, Cc and Rz in units of
# 1/gm2. The pair stays as drawn (48 fingers of 5 um / 1 um a device), but its current moves; the
# bias branches stay at theirs.
DENSITY_GROUPS = ("tail", "top", "pcas", "ncas", "mirror", "vbn", "vbp")
LENGTH_GROUPS = ("top", "pcas", "ncas", "mirror")
SEARCH_CURRENTS = {"i_pair": (2.0e-6, 6.0e-6), "i_cascode": (1.0e-6, 4.0e-6), "i_stage2": (1.0e-6, 12e-6)}
CC_RANGE = (2e-12, 20e-12)
RZ_GM_RANGE = (0.5, 4.0)
MIM_PLATE = 30.0                # um, the largest square plate of Cc
MIM_LEAST = 2.0                 # um
RZ_LEAST = 1.0                  # um of body
PASSIVE_GRID = 0.01             # um
DENSITY_VGS = (0.05, 1.1)       # |VGS| span, in V, whose ID/W each corner's table must reach
DENSITY_VDS = 0.3
L_GRID = 0.005                  # um


# The search holds the headroom row at every device, because its least switches between devices
SPLIT_FIGURES = {"slack_mv": lambda result: [result.points[name]["SLACK"] * 1e3 for name, *_ in DEVICES]}


@dataclass
class Variable:
    name: str
    start: float
    low: float
    high: float
    why: str = ""


def members(group):
    """The groups that share a group's density and L: its mirror family, or the group alone"""
    for family in FAMILIES.values():
        if group in family:
            return family
    return (group,)


def model_bin(device, length):
    """The L range of the kit's model bin that holds an L; the grid holds each edge and 5 nm above it"""
    grid = kit.device(device).lengths
    edges = [value for value in grid if any(abs(other - value - L_GRID) < 1e-9 for other in grid)]
    low = max([edge + L_GRID for edge in edges if edge < length - 1e-9], default=grid[0])
    high = min([edge for edge in edges if edge >= length - 1e-9], default=grid[-1])
    return max(low, kit.device(device).l_min), high


def density_range(tables, device, sizes, corners, lengths):
    """The ID/W range, in A/um, that every corner's table reaches between the |VGS| span at each L"""
    low, high = 0.0, math.inf
    sign = polarity(device)
    for corner in corners:
        table = tables.get(device, corner, sizes.finger_w)
        for length in lengths:
            values = [table.lookup("ID_W", L=length, VGS=sign * vgs, VDS=sign * DENSITY_VDS, VSB=0.0)
                      for vgs in DENSITY_VGS]
            low, high = max(low, min(values)), min(high, max(values))
    return low, high


def group_currents(design, spec):
    return {group: group_current(group, design.currents, spec.ibias) for group in GROUPS}


def search_variables(design, spec, tables):
    """The search's variables at the first cut, with their bounds"""
    devices = dict((row[1], row[2]) for row in DEVICES)
    variables = sized_variables(design, spec, tables, devices, group_currents(design, spec), LENGTH_GROUPS,
                                DENSITY_GROUPS, SEARCH_CURRENTS, CC_RANGE, "compensation")
    variables.append(Variable("rz_gm", start_number(spec.start, "rz_gm"), *RZ_GM_RANGE,
                              "nulling resistor in units of 1/gm2 at the sizing corner"))
    return variables


def sized_variables(design, spec, tables, devices, currents, length_groups, density_groups, search_currents,
                    cc_range, cc_about):
    """A model's search variables: L in its model bin, density in every corner's range, branch
    currents and Cc"""
    corners = [spec.table_corner(corner) for corner in spec.corners]
    variables = []
    for group in length_groups:
        sizes = design.sizes[group]
        low, high = model_bin(devices[group], sizes.length)
        variables.append(Variable(f"l_{group}", sizes.length, low, high, "the model bin of the first cut's L"))
    for group in density_groups:
        sizes = design.sizes[group]
        lengths = model_bin(devices[group], sizes.length) if group in length_groups else (sizes.length,)
        low, high = density_range(tables, devices[group], sizes, corners, lengths)
        density = currents[group] / sizes.width
        if not low < high:
            raise ModelError(f"no current density of {group} lies in the tables of every corner")
        variables.append(Variable(f"density_{group}", min(max(density, low), high), low, high,
                                  f"ID/W that every corner reaches between |VGS| {DENSITY_VGS[0]:g} "
                                  f"and {DENSITY_VGS[1]:g} V"))
    for branch, (low, high) in search_currents.items():
        variables.append(Variable(branch, design.currents[branch], low, high, "branch current"))
    variables.append(Variable("cc", design.cc, *cc_range, cc_about))
    return variables


def design_at(values, base, spec, tables, rz_gm, whole=False):
    """A design from the search's values; fingers are continuous unless whole"""
    currents = dict(base.currents)
    currents.update({branch: values[branch] for branch in SEARCH_CURRENTS})
    design = Design(dict(base.sizes), values["cc"], 0.0, currents)
    sizes_at(values, base, design, group_currents(design, spec), DENSITY_GROUPS, members, whole)
    design.rz = nulling_resistor(design, spec, tables, values.get("rz_gm", rz_gm), whole)
    draw_passives(design, spec, tables, whole)
    return design


def draw_passives(design, spec, tables, whole=False):
    """Cc as square MiM plates and Rz as one res_high_po_0p69 unit that give their values at the
    sizing corner; whole puts the sizes on the grid and takes the values back from them

    Rz stays one unit, because ngspice drops m on a 0p69 instance when no plain res_high_po in the
    deck carries it.
    """
    measured = tables.passives()
    corner = spec.sizing_corner
    values = measured.values(corner)
    largest = passive_devices.capacitance(measured, corner, MIM_PLATE, MIM_PLATE)
    mult = max(1, math.ceil(design.cc / largest - 1e-9))
    plate = (math.sqrt(design.cc / mult * 1e15) - values.mim_p) / values.mim_q
    length = (design.rz - values.res_r0) / values.res_r1
    if whole:
        plate = round(plate / PASSIVE_GRID) * PASSIVE_GRID
        length = round(length / PASSIVE_GRID) * PASSIVE_GRID
    if plate < MIM_LEAST or length < RZ_LEAST:
        raise CornerFailure(f"Cc of {design.cc * 1e12:.3g} pF or Rz of {design.rz / 1e3:.3g} kOhm is below the "
                            f"least plate of {MIM_LEAST:g} um or body of {RZ_LEAST:g} um")
    design.cc_plate, design.cc_mult, design.rz_length = plate, mult, length
    if whole:
        design.cc_plate, design.rz_length = float(f"{plate:.2f}"), float(f"{length:.2f}")
        design.cc, design.rz = corner_passives(design, corner, tables)


def corner_passives(design, corner, tables):
    """Cc in F and Rz in Ohm of the drawn devices at a corner's resistor and capacitor sections"""
    if not design.cc_mult:
        raise ModelError("the design has no drawn Cc and Rz; a sizing file holds them as [[passive]]")
    measured = tables.passives()
    return (passive_devices.capacitance(measured, corner, design.cc_plate, design.cc_plate, design.cc_mult),
            passive_devices.resistance(measured, corner, design.rz_length))


def sizes_at(values, base, design, group_i, density_groups, family_of, whole):
    """Each searched group's family at the search's density and L

    With whole fingers, each family's reference takes the count nearest its ideal one whose members
    round within 5 % of their currents, as in the first cut, and L goes onto the 5 nm grid.
    """
    for group in density_groups:
        family = family_of(group)
        shape = base.sizes[group]
        length = values.get(f"l_{group}", shape.length)
        if whole:
            length = round(length / L_GRID) * L_GRID
            length = float(f"{length:.3f}")
        ideal = {member: group_i[member] / (values[f"density_{group}"] * shape.finger_w) for member in family}
        if whole:
            reference = family[0]
            count = reference_fingers(ideal[reference], [group_i[member] / group_i[reference]
                                                         for member in family[1:]])
            counts = {member: max(1, round(count * group_i[member] / group_i[reference])) for member in family}
            counts[reference] = count
        else:
            counts = ideal
        for member in family:
            design.sizes[member] = Sizes(shape.finger_w, length, counts[member])


def nulling_resistor(design, spec, tables, factor, whole=False):
    """Rz as a multiple of 1/gm2 at the sizing corner"""
    biaser, nodes, _ = solve(design, spec, spec.sizing_corner, tables)
    vgs, vds, vsb = device_bias("M7", *[row for row in DEVICES if row[0] == "M7"][0][2:], nodes)
    gm2 = biaser.point("nfet_01v8_lvt", design.sizes["stage2"], vgs, vds, vsb, "M7")["GM"]
    return float(f"{factor / gm2:.3g}") if whole else factor / gm2


# Operating points
class Biaser:
    """Bias solutions of single devices at one corner from the tables"""

    def __init__(self, tables, corner):
        self.tables = tables
        self.corner = corner

    def table(self, device, finger_w):
        return self.tables.get(device, self.corner, finger_w)

    def point(self, device, sizes, vgs, vds, vsb, name):
        """All stored quantities at a bias, as magnitudes, with signed voltages given"""
        sign = polarity(device)
        try:
            point = self.table(device, sizes.finger_w).operating_point(
                L=sizes.length, VGS=sign * vgs, VDS=sign * vds, VSB=sign * vsb, fingers=sizes.fingers)
        except TableError as error:
            raise CornerFailure(f"{name} at |VGS| {vgs:.3f} V, |VDS| {vds:.3f} V, |VSB| {vsb:.3f} V: {error}") from None
        return point

    def gate(self, device, sizes, current, vds, vsb, name, guess=0.45, diode=False):
        """|VGS| that carries a current, by Newton steps on ln ID; a diode has VDS = VGS"""
        vgs = guess
        for _ in range(60):
            drain = vgs if diode else vds
            point = self.point(device, sizes, vgs, drain, vsb, name)
            gm_id = point["GM"] / point["ID"]
            step = (math.log(current) - math.log(point["ID"])) / max(gm_id, 1.0)
            step = max(-0.1, min(0.1, step))
            vgs += step
            if abs(step) < 1e-9:
                return vgs
        raise CornerFailure(f"{name}: |VGS| for {current * 1e6:.3f} uA did not settle")

    def current(self, device, sizes, vgs, vds, vsb, name):
        return self.point(device, sizes, vgs, vds, vsb, name)["ID"]


@dataclass
class Corner:
    corner: str
    nodes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)   # device -> operating point and bias
    figures: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)    # offset and noise terms
    failure: str = None


def solve(design, spec, corner, tables, guess=None):
    """Node voltages and device currents at one corner, iterated until they settle

    A guess, such as the nodes of a nearby design, starts the iteration in place of the fixed start.
    """
    biaser = Biaser(tables, spec.table_corner(corner))
    vdd, vcm, vout = spec.supply, spec.common_mode, spec.common_mode
    sizes = design.sizes
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"

    nodes = {"VDD": vdd, "VSS": 0.0, "INP": vcm, "INN": vcm, "OUT": vout, "IBIAS": 0.45, "PB": vdd - 0.5,
             "VBN": 0.6, "VBP": vdd - 0.7, "TAIL": 0.15, "FA": vdd - 0.2, "FB": vdd - 0.2, "A": 0.45, "B": 0.45,
             "XA": 0.15, "XB": 0.15}
    if guess:
        nodes.update({name: value for name, value in guess.items() if name in nodes and name not in FIXED_NODES})
    currents = {}
    for sweep in range(SWEEPS):
        old = dict(nodes)

        # Bias network from IBIAS
        nodes["IBIAS"] = biaser.gate(n, sizes["bias_n"], spec.ibias, 0, 0, "MB1", nodes["IBIAS"], diode=True)
        vgs_n = nodes["IBIAS"]
        currents["bias_p"] = biaser.current(n, sizes["bias_pn"], vgs_n, nodes["PB"], 0, "MB2")
        vsg_p = biaser.gate(p, sizes["bias_p"], currents["bias_p"], 0, 0, "MB3", vdd - nodes["PB"], diode=True)
        nodes["PB"] = vdd - vsg_p
        currents["vbn"] = biaser.current(p, sizes["vbn_src"], vsg_p, vdd - nodes["VBN"], 0, "MB4")
        nodes["VBN"] = biaser.gate(n, sizes["vbn"], currents["vbn"], 0, 0, "MB5", nodes["VBN"], diode=True)
        currents["vbp"] = biaser.current(n, sizes["vbp_sink"], vgs_n, nodes["VBP"], 0, "MB6")
        nodes["VBP"] = vdd - biaser.gate(p, sizes["vbp"], currents["vbp"], 0, 0, "MB7", vdd - nodes["VBP"],
                                         diode=True)

        # Tail and input pair
        currents["tail"] = biaser.current(n, sizes["tail"], vgs_n, nodes["TAIL"], 0, "MT")
        currents["pair"] = currents["tail"] / 2
        vgs_1 = biaser.gate(n, sizes["pair"], currents["pair"], nodes["FB"] - nodes["TAIL"], nodes["TAIL"], "M1B",
                            vcm - nodes["TAIL"])
        nodes["TAIL"] = vcm - vgs_1

        # Second stage sets the output node of the first
        currents["stage2"] = biaser.current(p, sizes["load2"], vsg_p, vdd - vout, 0, "M8")
        nodes["B"] = biaser.gate(n, sizes["stage2"], currents["stage2"], vout, 0, "M7", nodes["B"])

        # Both sides of the folded cascode
        for side, output in (("A", "A"), ("B", "B")):
            folding, source = "F" + side, "X" + side
            top = biaser.current(p, sizes["top"], vsg_p, vdd - nodes[folding], 0, "M3" + side)
            cascode = top - currents["pair"] - spec.fold_draw
            if cascode <= 0:
                raise CornerFailure(f"M3{side} gives {top * 1e6:.3f} uA, no more than the pair's "
                                    f"{currents['pair'] * 1e6:.3f} uA and the fold's draw of "
                                    f"{spec.fold_draw * 1e6:.3f} uA, so the cascode M4{side} carries no current")
            currents["top" + side] = top
            currents["cascode" + side] = cascode
            vsg_4 = biaser.gate(p, sizes["pcas"], cascode, nodes[folding] - nodes[output], vdd - nodes[folding],
                                "M4" + side, nodes[folding] - nodes["VBP"])
            nodes[folding] = nodes["VBP"] + vsg_4
            vgs_5 = biaser.gate(n, sizes["ncas"], cascode, nodes[output] - nodes[source], nodes[source],
                                "M5" + side, nodes["VBN"] - nodes[source])
            nodes[source] = nodes["VBN"] - vgs_5
            if side == "A":
                nodes["A"] = biaser.gate(n, sizes["mirror"], cascode, nodes["XA"], 0, "M6A", nodes["A"])

        # Stop when no node moves, and damp a solution that keeps swinging
        if settled(nodes, old, sweep):
            break
    else:
        moving = sorted((name for name in nodes if abs(nodes[name] - old[name]) >= SETTLE_V),
                        key=lambda name: -abs(nodes[name] - old[name]))
        shift = abs(nodes[moving[0]] - old[moving[0]]) * 1e3
        stuck = []
        for name, group, device, drain, gate, source, bulk in DEVICES:
            vgs, vds, vsb = device_bias(name, device, drain, gate, source, bulk, nodes)
            try:
                point = biaser.point(device, sizes[group], vgs, max(vds, 0.025), vsb, name)
            except CornerFailure:
                stuck.append(name)
                continue
            if vds < abs(point["VDSAT"]):
                stuck.append(name)
        around = [row[0] for row in DEVICES if moving[0] in (row[3], row[5])]
        state = (f"{', '.join(stuck)} {'is' if len(stuck) == 1 else 'are'} out of saturation or off the grid"
                 if stuck else "every device is in saturation")
        raise CornerFailure(f"the node voltages did not settle in {SWEEPS} sweeps: {', '.join(moving)} still move "
                            f"(up to {shift:.3g} mV a sweep, most at {moving[0]} between "
                            f"{', '.join(around)}), and {state}")

    currents["mirror_out"] = biaser.current(n, sizes["mirror"], nodes["A"], nodes["XB"], 0, "M6B")
    return biaser, nodes, currents


def device_bias(name, device, drain, gate, source, bulk, nodes):
    """|VGS|, |VDS| and |VSB| of a device from its node voltages"""
    sign = polarity(device)
    return (sign * (nodes[gate] - nodes[source]), sign * (nodes[drain] - nodes[source]),
            sign * (nodes[source] - nodes[bulk]))


def device_points(biaser, devices, sizes, nodes):
    """The operating point of every device at its node voltages, with its bias and slack"""
    points = {}
    for name, group, device, drain, gate, source, bulk in devices:
        vgs, vds, vsb = device_bias(name, device, drain, gate, source, bulk, nodes)
        if vds <= 0:
            raise CornerFailure(f"{name} has |VDS| {vds:.3f} V")
        point = biaser.point(device, sizes[group], vgs, vds, vsb, name)
        point.update(VGS_BIAS=vgs, VDS_BIAS=vds, VSB_BIAS=vsb, SLACK=vds - abs(point["VDSAT"]))
        points[name] = point
    return points


def fold_resistances(points):
    """Output resistances of the fold's B side up and down, and the share of the pair's current
    that the PMOS cascode passes from the folding node"""
    m1, m3, m4, m5, m6 = (points[name] for name in ("M1B", "M3B", "M4B", "M5B", "M6B"))
    below_p = 1 / (m3["GDS"] + m1["GDS"])
    r_up = (1 + (m4["GM"] + m4["GMB"]) / m4["GDS"]) * below_p + 1 / m4["GDS"]
    r_down = (1 + (m5["GM"] + m5["GMB"]) / m5["GDS"]) / m6["GDS"] + 1 / m5["GDS"]
    cascode = m4["GM"] + m4["GMB"] + m4["GDS"]
    share = cascode / (cascode + m3["GDS"] + m1["GDS"])
    return r_up, r_down, share


def run_points(values, names):
    """gm, gmb and gds of devices from the values that an op run printed"""
    return {name: {"GM": values[f"gm_{name.lower()}"], "GMB": values[f"gmbs_{name.lower()}"],
                   "GDS": values[f"gds_{name.lower()}"]} for name in names}


def offset_terms(pelgrom, kinds, offset_devices, sizes, points, referral, temp):
    """Each group's input offset sigma in mV at its own gm/ID, referred through gm / gm1"""
    gm1 = points["M1B"]["GM"]
    terms = {}
    for group, name in offset_devices.items():
        a_vt, a_beta, rho = pelgrom(kinds[group], temp)
        point = points[name]
        sigma = mismatch.vgs_sigma(a_vt, a_beta, rho, point["GM"] / point["ID"], sizes[group].area)
        terms[f"offset_{group}_mv"] = sigma * point["GM"] / gm1 * referral[group] * 1e3
    return terms


def settled(nodes, old, sweep, names=None):
    """Whether no node moved in a sweep; a solution that keeps swinging is damped"""
    names = list(names or nodes)
    if max(abs(nodes[name] - old[name]) for name in names) < SETTLE_V:
        return True
    if sweep >= DAMP_AFTER:
        for name in names:
            nodes[name] = old[name] + DAMPING * (nodes[name] - old[name])
    return False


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

    # Operating point of every device at its node voltages
    try:
        points = device_points(biaser, DEVICES, design.sizes, nodes)
    except CornerFailure as failure:
        result.failure = str(failure)
        return result
    result.points = points

    # Saturation: a device below VDSAT keeps its figures, and the slack row, negative, names it
    slack_device = min(points, key=lambda name: points[name]["SLACK"])
    slack = points[slack_device]["SLACK"]

    m1, m3, m4, m5, m6 = (points[name] for name in ("M1B", "M3B", "M4B", "M5B", "M6B"))
    m7, m8 = points["M7"], points["M8"]
    gm1 = m1["GM"]

    # Gain, with the share of the pair's current that the cascode passes from the folding node
    r_up, r_down, share = fold_resistances(points)
    r_out1 = r_up * r_down / (r_up + r_down)
    a1 = gm1 * share * r_out1
    g_out2 = m7["GDS"] + m8["GDS"] + 1 / spec.rload
    a2 = m7["GM"] / g_out2
    a0 = a1 * a2

    # Loop gain from the node equations of the whole op-amp, broken at INN as the bench breaks it,
    # with Cc and Rz at the corner's values
    cc, rz = corner_passives(design, corner, tables)
    try:
        margins, unity, gain_margins = loop_figures(spec, points, cc, rz)
    except smallsignal.NetworkError as error:
        result.failure = f"the loop gain has no margin: {error}"
        return result

    # The folding node's and the mirror's poles, printed for the designer
    c_folding = m1["CDD"] + m1["CJD"] + m3["CDD"] + m3["CJD"] + m4["CSS"] + m4["CJS"]
    c_mirror = (points["M6A"]["CGG"] + points["M6B"]["CGG"] + points["M4A"]["CDD"] + points["M4A"]["CJD"]
                + points["M5A"]["CDD"] + points["M5A"]["CJD"])
    folding_pole = (m4["GM"] + m4["GMB"]) / c_folding
    mirror_pole = points["M6A"]["GM"] / c_mirror

    # Offset, term by term at the corner's temperature. A top source's current enters the folding
    # node as the pair's does, but a mirror main's reaches node B whole, so it takes the share.
    temp = kit.corner(spec.table_corner(corner)).temp
    referral = {"pair": 1.0, "top": 1.0, "mirror": 1 / share}
    kinds = dict((row[1], row[2]) for row in DEVICES)
    terms = offset_terms(pelgrom, kinds, GROUP_DEVICES, design.sizes, points, referral, temp)
    offset = math.sqrt(sum(value ** 2 for value in terms.values()))

    # Thermal noise of the pair, the top sources and the mirror mains, referred to the input
    noise = 0.0
    for group, name in zip(NOISE_GROUPS, ("M1B", "M3B", "M6B")):
        density = thermal_current_noise(biaser, dict((row[0], row[2]) for row in DEVICES)[name],
                                        design.sizes[group], points[name])
        terms[f"noise_{group}_nv"] = math.sqrt(2 * density) / gm1 * referral[group] * 1e9
        noise += 2 * density * referral[group] ** 2
    noise_nv = math.sqrt(noise) / gm1 * 1e9

    # Supply current from VDD, IBIAS included
    supply = (currents["topA"] + currents["topB"] + currents["stage2"] + currents["bias_p"] + currents["vbn"]
              + currents["vbp"] + spec.ibias)

    result.figures = {
        "dc_gain_db": 20 * math.log10(a0),
        "a1_db": 20 * math.log10(a1),
        "a2_db": 20 * math.log10(a2),
        "gbw_mhz": gm1 * share / (2 * math.pi * cc) * a2 / (1 + a2) / 1e6,
        "gm1_cc_mhz": gm1 / (2 * math.pi * cc) / 1e6,
        "cc_pf": cc * 1e12,
        "rz_kohm": rz / 1e3,
        "offset_mv": offset,
        "noise_nv": noise_nv,
        "supply_ua": supply * 1e6,
        "slack_mv": slack * 1e3,
        "gm1_us": gm1 * 1e6,
        "folding_share": share,
        "gm2_us": m7["GM"] * 1e6,
        "tail_slack_mv": points["MT"]["SLACK"] * 1e3,
        "systematic_offset_mv": (currents["mirror_out"] - currents["cascodeB"]) / gm1 * 1e3,
        "r_up_mohm": r_up / 1e6,
        "r_down_mohm": r_down / 1e6,
        "folding_pole_mhz": folding_pole / (2 * math.pi) / 1e6,
        "mirror_pole_mhz": mirror_pole / (2 * math.pi) / 1e6,
    }
    for key, margin in margins.items():
        result.figures[f"pm_deg_{key}"] = margin
        result.figures[f"unity_mhz_{key}"] = unity[key] / 1e6
        result.figures[f"gain_margin_db_{key}"] = gain_margins[key]
    result.terms = terms
    result.terms["slack_device"] = slack_device
    return result


def loop_figures(spec, points, cc, rz):
    """Unity-gain frequency, phase margin and gain margin at each load from the node equations

    INN is driven and OUT carries the load, rload to the mid-supply (an AC ground) and the gate of
    a replica's M1A, whose source follows half of it, as the bench's loop break has it.
    """
    nodes = dict.fromkeys(node for row in DEVICES for node in row[3:7])
    margins, unity, gain_margins = {}, {}, {}
    for load in spec.cload:
        network = smallsignal.Network([*nodes, "CZ"], grounds=("VDD", "VSS", "INP"))
        for name, group, device, drain, gate, source, bulk in DEVICES:
            network.device(drain, gate, source, points[name])
        first = points["M1A"]
        replica = first["CGG"] + first["CGDO"] + first["CGSO"] - (first["CGS"] + first["CGSO"]) / 2
        network.admittance("OUT", "VSS", conductance=1 / spec.rload, capacitance=load + replica)
        network.admittance("B", "CZ", conductance=1 / rz if rz > 0 else 1e3)
        network.admittance("CZ", "OUT", capacitance=cc)
        network.drive("INN")
        frequency, margin = smallsignal.crossover(lambda grid: -network.response(grid, "OUT"))
        key = load_key(load)
        margins[key] = margin
        unity[key] = frequency
        gain_margins[key] = smallsignal.gain_margin(lambda grid: -network.response(grid, "OUT"))[1]
    return margins, unity, gain_margins


def load_key(load):
    """The suffix of a load capacitance's figures, such as 0p5p for 0.5 pF"""
    return f"{load * 1e12:g}p".replace(".", "p")


FIXED_FIGURES = ("dc_gain_db", "a1_db", "a2_db", "gbw_mhz", "offset_mv", "noise_nv", "supply_ua", "slack_mv",
                 "gm1_cc_mhz", "cc_pf", "rz_kohm", "gm1_us", "folding_share", "gm2_us", "tail_slack_mv", "systematic_offset_mv", "r_up_mohm", "r_down_mohm",
                 "folding_pole_mhz", "mirror_pole_mhz")


def figure_names(spec, fixed=FIXED_FIGURES):
    """Every figure that a model gives for a spec: its fixed ones and the phase margin, unity-gain
    frequency and gain margin at each load"""
    names = list(fixed)
    for load in spec.cload:
        names += [f"pm_deg_{load_key(load)}", f"unity_mhz_{load_key(load)}", f"gain_margin_db_{load_key(load)}"]
    return names


def thermal_current_noise(biaser, device, sizes, point):
    """Thermal drain current noise in A2/Hz at a device's own bias

    The tables hold noise at |VDS| = 0.6 V and no body bias only, so the density per ampere of
    drain current is read there at the same gm/ID, along the branch above the gm/ID peak. A gm/ID
    beyond the branch takes the value at its end; in weak inversion the kit's thermal noise stays
    near twice the shot noise 2 q ID, not at it.
    """
    table = biaser.table(device, sizes.finger_w)
    key = (str(table.path), sizes.length)
    if key not in NOISE_CURVES:
        grid = table.header["grid"]
        gates = grid["NOISE_VGS"]
        gm_id = table.lookup("GM_ID", L=sizes.length, VGS=gates, VDS=grid["NOISE_VDS"], VSB=0.0)
        current = table.lookup("ID", L=sizes.length, VGS=gates, VDS=grid["NOISE_VDS"], VSB=0.0)
        ratio = table.noise("STH", L=sizes.length, VGS=gates) / current
        peak = int(np.argmax(gm_id))
        NOISE_CURVES[key] = (gm_id[peak:][::-1], ratio[peak:][::-1])
    gm_ids, ratios = NOISE_CURVES[key]
    return float(np.interp(point["GM"] / point["ID"], gm_ids, ratios)) * point["ID"]


NOISE_CURVES = {}


# Hooks of padim verify
PROBE_NODES = ("tail", "fa", "fb", "a", "b", "xa", "xb", "pb", "vbn", "vbp")

# Internal node of each stage gain, read against INN
GAIN_NODES = {"a1": "b"}

def from_decibels(db):
    return 10 ** (db / 20)


COMPARED = (
    # figure, predicted figure, how the prediction turns into the compared unit, unit
    ("dc_gain", "dc_gain_db", from_decibels, "V/V"),
    ("a1", "a1_db", from_decibels, "V/V"),
    ("gbw_mhz", "gbw_mhz", None, "MHz"),
    ("gm1_us", "gm1_us", None, "uS"),
    ("noise_nv", "noise_nv", None, "nV/rtHz"),
    ("supply_ua", "supply_ua", None, "uA"),
    ("slack_mv", "slack_mv", None, "mV"),
)


def passives(design):
    """Cc and Rz as the kit's devices of their drawn sizes"""
    if not design.cc_mult:
        raise ModelError("the design has no drawn Cc and Rz; a sizing file holds them as [[passive]]")
    return [f"xrz B CZ VSS {passive_devices.RESISTOR} l={design.rz_length:g} mult=1 m=1",
            f"xcc CZ OUT {passive_devices.MIM} w={design.cc_plate:g} l={design.cc_plate:g} "
            f"mult={design.cc_mult} m={design.cc_mult}"]


def bench_sources(spec):
    """The correction pair's common-mode draw from each folding node, as verify's benches hold it"""
    if not spec.fold_draw:
        return []
    return [f"idraw_fa FA VSS dc {spec.fold_draw:g}", f"idraw_fb FB VSS dc {spec.fold_draw:g}"]


def group_referral(group, figures):
    """A group's offset term over its gm/gm1: a mirror main's current reaches node B whole"""
    return 1 / figures["folding_share"] if group == "mirror" else 1.0


def hand_checks(spec, design, values, simulated):
    """Gain-bandwidth product and DC gain from a corner's op run, each with its simulated value

    The folding node passes the share of the pair's current that the cascode takes, and the second
    stage holds node B at A2 / (1 + A2) of the ideal Miller integrator.
    """
    cascode = values["gm_m4b"] + values["gmbs_m4b"]
    share = cascode / (cascode + values["gds_m3b"] + values["gds_m1b"])
    second = values["gm_m7"] / (values["gds_m7"] + values["gds_m8"] + 1 / spec.rload)
    gbw = values["gm_m1b"] / (2 * math.pi * design.cc) * share * second / (1 + second) / 1e6

    # First stage into both cascodes, second stage into its load
    below = 1 / (values["gds_m3b"] + values["gds_m1b"])
    r_up = (1 + (values["gm_m4b"] + values["gmbs_m4b"]) / values["gds_m4b"]) * below + 1 / values["gds_m4b"]
    r_down = (1 + (values["gm_m5b"] + values["gmbs_m5b"]) / values["gds_m5b"]) / values["gds_m6b"] \
        + 1 / values["gds_m5b"]
    a1 = values["gm_m1b"] * share * r_up * r_down / (r_up + r_down)
    a2 = values["gm_m7"] / (values["gds_m7"] + values["gds_m8"] + 1 / spec.rload)
    return [("gbw_mhz", gbw, simulated["gbw_mhz"]), ("dc_gain", a1 * a2, simulated["dc_gain"])]
