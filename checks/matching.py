#!/usr/bin/env python3
# Matched layout checks: common centroid, dummy fingers and interdigitation

import argparse
import sys
import traceback

import klayout.db as db

from layout_nets import CheckFailure, Connectivity, describe, load_cell, log, plural, um, where

# Largest distance between the centroids of matched devices or resistor groups, in um
CENTROID_TOLERANCE_UM = 0.05

# Largest difference of gate area between the two devices in one row, relative
AREA_TOLERANCE = 0.001

# Letters of the row printout
DUMMY_LETTER = "d"

# Sides of a gate along its row
SIDES = ("left", "right")


def fail_in(cell_name, row, message):
    raise CheckFailure("cell %s, row %d: %s" % (cell_name, row, message))


def rows_of(layout, items):
    """Items (box, payload) grouped into rows of overlapping y extent, bottom row first"""
    rows = []
    for item in sorted(items, key=lambda item: (item[0].bottom, item[0].left)):
        box = item[0]
        for row in rows:
            if box.bottom < row["top"] and box.top > row["bottom"]:
                row["items"].append(item)
                row["top"] = max(row["top"], box.top)
                row["bottom"] = min(row["bottom"], box.bottom)
                break
        else:
            rows.append({"bottom": box.bottom, "top": box.top, "items": [item]})
    for row in rows:
        row["items"].sort(key=lambda item: item[0].center().x)
    return rows


# Transistor rows of a matched pair
class Gate:

    def __init__(self, layout, polygon, device, net_names, strips=None):
        self.polygon = polygon
        self.box = polygon.bbox()
        self.area = polygon.area() * layout.dbu ** 2
        self.device = device
        self.net_names = net_names
        self.strips = strips
        self.x = um(layout, self.box.center().x)
        self.y = um(layout, self.box.center().y)

    def letter(self, devices):
        return str(devices.index(self.device) + 1) if self.device else DUMMY_LETTER

    def describe(self):
        if self.device:
            return "gate at x = %.3f um (device %s)" % (self.x, self.device)
        kind = "gate net " + describe(self.net_names)
        if self.strips is not None:
            kind += ", " + strip_text(self.strips)
        return "gate at x = %.3f um (%s)" % (self.x, kind)


def strip_text(strips):
    """The nets of a gate's two source/drain strips in words"""
    words = {side: describe(strips[side]) if strips[side] is not None else None for side in SIDES}
    if words["left"] is not None and words["left"] == words["right"]:
        return "both strips on " + words["left"]
    return ", ".join("%s strip on %s" % (side, words[side]) if words[side] is not None
                     else "no %s strip" % side for side in SIDES)


def gate_strips(cell_name, layout, connectivity, strips, polygon, names_of):
    """Label names of the source/drain strips at the left and right of a gate, None where there is none"""
    found = {side: None for side in SIDES}
    centre = polygon.bbox().center().x
    for strip in strips.interacting(db.Region(polygon)).each():
        box = strip.bbox()

        # Refuse a strip that reaches round the gate, which then has no two sides to judge
        if box.left < centre < box.right:
            raise CheckFailure("cell %s: the gate at %s does not cut its diffusion in two"
                               % (cell_name, where(layout, polygon.bbox())))
        side = "left" if box.center().x < centre else "right"
        found[side] = (found[side] or set()) | names_of(connectivity.source_drain_net(strip))
    return found


def drain_device(cell_name, layout, polygon, strips, devices, gate_names=(), gate=None):
    """The device whose net is on a strip beside the gate, or None for a dummy or another device

    A finger whose gate and both strips share one net carries no current and is a dummy, even on
    a drain net. With a gate net given, a finger gated by another net is another device.
    """
    if gate is not None and gate not in gate_names:
        return None
    left, right = strips["left"] or set(), strips["right"] or set()
    if left and left == right and left & set(gate_names):
        return None
    sides = {side: [device for device in devices if device in (strips[side] or ())] for side in SIDES}
    for side in SIDES:
        if len(sides[side]) > 1:
            raise CheckFailure("cell %s: the %s strip of the gate at %s joins %s on one net"
                               % (cell_name, side, where(layout, polygon.bbox()), " and ".join(sides[side])))
    if sides["left"] and sides["right"] and sides["left"] != sides["right"]:
        raise CheckFailure("cell %s: the gate at %s has %s on its left strip and %s on its right, "
                           "so it joins the drains of both devices"
                           % (cell_name, where(layout, polygon.bbox()), sides["left"][0], sides["right"][0]))
    matched = sides["left"] or sides["right"]
    return matched[0] if matched else None


def pair_rows(path, cell_name, devices, by="gate", gate=None):
    """The rows of diffusion that hold gates of the matched devices, each a list of Gate

    A gate belongs to the device named by the net of its poly, or with by="drain" by the net of
    a source/drain strip beside it.
    """
    layout, cell = load_cell(path, cell_name)
    connectivity = Connectivity(layout, cell, source_drain=by == "drain")
    diffusions = list(connectivity.diff.merged().each())
    gates = (connectivity.poly & connectivity.diff).merged()
    strips = connectivity.source_drain.merged() if by == "drain" else None

    # Read the labels of every net once
    names_by_net = {}

    def names_of(net):
        if net is None:
            return set()
        if net.cluster_id not in names_by_net:
            names_by_net[net.cluster_id] = connectivity.label_names(net)
        return names_by_net[net.cluster_id]

    # Name every gate by the labels of its poly net, or of its strips
    found = []
    for polygon in gates.each():
        names = names_of(connectivity.poly_net(polygon))
        if by == "drain":
            sides = gate_strips(cell_name, layout, connectivity, strips, polygon, names_of)
            found.append(Gate(layout, polygon, drain_device(cell_name, layout, polygon, sides, devices, names, gate),
                              names, sides))
            continue
        matched = [device for device in devices if device in names]
        if len(matched) > 1:
            raise CheckFailure("cell %s: gate at %s joins %s on one net"
                               % (cell_name, where(layout, polygon.bbox()), " and ".join(matched)))
        found.append(Gate(layout, polygon, matched[0] if matched else None, names))
    log("cell %s: %s on %s%s" % (cell_name, plural(len(found), "gate"), plural(len(diffusions), "diffusion"),
                                 ", %s, devices named by drain" % plural(strips.count(), "source/drain strip")
                                 if by == "drain" else ""))

    # Require a finger of each device
    for device in devices:
        if not any(gate.device == device for gate in found):
            if device not in connectivity.all_label_names():
                reason = "no label %s in the cell" % device
            elif by == "drain":
                reason = "the label %s is on no source/drain strip beside a gate" % device
            else:
                reason = "the label %s is on no gate" % device
            raise CheckFailure("cell %s: device %s has no finger (%s)" % (cell_name, device, reason))

    # Rows are the diffusions that hold a gate of the pair
    rows = []
    for diffusion in sorted(diffusions, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        region = db.Region(diffusion)
        members = [gate for gate in found if not region.interacting(db.Region(gate.polygon)).is_empty()]
        if not any(gate.device for gate in members):
            continue
        members.sort(key=lambda gate: gate.x)
        rows.append(members)
        log("row %d at y = %.3f um: %s, %s" % (
            len(rows), um(layout, diffusion.bbox().bottom), plural(len(members), "gate"),
            "".join(gate.letter(devices) for gate in members)))
    return rows


def judge_centroid(path, cell_name, devices, by="gate", gate=None):
    rows = pair_rows(path, cell_name, devices, by, gate)

    # Require equal gate area of the two devices in every row
    for number, row in enumerate(rows, 1):
        areas = [sum(gate.area for gate in row if gate.device == device) for device in devices]
        larger = max(areas)
        if abs(areas[0] - areas[1]) > AREA_TOLERANCE * larger:
            counts = [sum(1 for gate in row if gate.device == device) for device in devices]
            fail_in(cell_name, number, "gate area of %s is %.3f um2 in %s and of %s %.3f um2 in %s" % (
                devices[0], areas[0], plural(counts[0], "finger"),
                devices[1], areas[1], plural(counts[1], "finger")))

    # Gate-area centroid of each device over all rows
    centroids = []
    for device in devices:
        gates = [gate for row in rows for gate in row if gate.device == device]
        total = sum(gate.area for gate in gates)
        x = sum(gate.area * gate.x for gate in gates) / total
        y = sum(gate.area * gate.y for gate in gates) / total
        centroids.append((x, y))
        log("device %s: %s, %.3f um2 of gate, centroid (%.4f, %.4f) um"
            % (device, plural(len(gates), "finger"), total, x, y))

    # Judge the larger of the two offsets
    offsets = {axis: centroids[1][index] - centroids[0][index] for index, axis in enumerate("xy")}
    axis = max(offsets, key=lambda name: abs(offsets[name]))
    if abs(offsets[axis]) > CENTROID_TOLERANCE_UM:

        # Name the row whose own two centroids lie furthest apart on the failing axis
        spreads = []
        for row in rows:
            means = []
            for device in devices:
                gates = [gate for gate in row if gate.device == device]
                total = sum(gate.area for gate in gates)
                means.append(sum(gate.area * getattr(gate, axis) for gate in gates) / total if total else None)
            spreads.append(abs(means[1] - means[0]) if None not in means else float("inf"))
        worst = max(range(len(rows)), key=lambda index: spreads[index])
        raise CheckFailure(
            "cell %s: the centroid of %s lies %.4f um from that of %s in %s "
            "(%s at %s = %.4f um, %s at %.4f um; tolerance %.3f um); row %d is worst, "
            "with the two devices %.4f um apart in %s" % (
                cell_name, devices[1], abs(offsets[axis]), devices[0], axis,
                devices[0], axis, centroids[0]["xy".index(axis)], devices[1],
                centroids[1]["xy".index(axis)], CENTROID_TOLERANCE_UM, worst + 1, spreads[worst], axis))
    return "%s and %s of %s share one centroid within %.4f um in x and %.4f um in y over %s" % (
        devices[0], devices[1], cell_name, abs(offsets["x"]), abs(offsets["y"]), plural(len(rows), "row"))


def judge_dummies(path, cell_name, devices, by="gate", gate=None):
    rows = pair_rows(path, cell_name, devices, by, gate)
    for number, row in enumerate(rows, 1):
        for side, gate in (("left", row[0]), ("right", row[-1])):
            log("row %d, %s end: %s" % (number, side, gate.describe()))
            if gate.device:
                fail_in(cell_name, number, "no dummy finger at the %s end, where the %s is"
                        % (side, gate.describe()))
            if not gate.net_names:
                fail_in(cell_name, number, "the dummy finger at the %s end is not tied off (%s)"
                        % (side, gate.describe()))
    ends = [gate for row in rows for gate in (row[0], row[-1])]
    ties = sorted({name for gate in ends for name in gate.net_names})
    summary = "every one of %s of %s ends in a dummy finger at each end, tied to %s" % (
        plural(len(rows), "row"), cell_name, ", ".join(ties))
    if by == "drain":
        strip_names = {name for gate in ends for side in SIDES for name in gate.strips[side] or ()}
        summary += ", with strips on %s" % describe(strip_names)
    return summary


# Resistor units of an array
class Unit:

    def __init__(self, layout, polygon, terminals):
        self.box = polygon.bbox()
        self.area = polygon.area() * layout.dbu ** 2
        self.x = um(layout, self.box.center().x)
        self.terminals = terminals
        self.group = None
        self.name = None


def array_units(path, cell_name, series, parallel):
    layout, cell = load_cell(path, cell_name)
    connectivity = Connectivity(layout, cell)
    bodies = (connectivity.poly_drawn & connectivity.resistor_marker).merged()

    # Find every unit's two terminal nets through its heads
    units = []
    for polygon in bodies.each():
        heads = connectivity.poly.interacting(db.Region(polygon))
        nets = [connectivity.poly_net(head) for head in heads.each()]
        if len(nets) != 2 or None in nets:
            raise CheckFailure("cell %s: resistor body at x = %.3f um has %s, not 2"
                               % (cell_name, um(layout, polygon.bbox().center().x), plural(len(nets), "head")))
        units.append(Unit(layout, polygon, [net.cluster_id for net in nets]))
    log("cell %s: %s" % (cell_name, plural(len(units), "resistor unit")))
    if not units:
        raise CheckFailure("cell %s contains no resistor unit (poly under %d/%d)" % ((cell_name,) + (66, 13)))

    # Nets of the named ports
    port_nets = {}
    for net in connectivity.nets:
        for name in connectivity.label_names(net):
            port_nets.setdefault(name, set()).add(net.cluster_id)

    def net_of(name):
        if name not in port_nets:
            raise CheckFailure("cell %s has no net labelled %s" % (cell_name, name))
        if len(port_nets[name]) > 1:
            raise CheckFailure("cell %s: the label %s stands on %d nets" % (cell_name, name, len(port_nets[name])))
        return next(iter(port_nets[name]))

    # Parallel groups first, then series chains from their first port
    for group, first, second in parallel:
        ends = {net_of(first), net_of(second)}
        members = sorted((unit for unit in units if set(unit.terminals) == ends), key=lambda unit: unit.x)
        for index, unit in enumerate(members, 1):
            unit.group, unit.name = group, "%s_%d" % (group, index)
        log("group %s: %s in parallel between %s and %s" % (group, plural(len(members), "unit"), first, second))
    for group, first, last in series:
        net, goal, index = net_of(first), net_of(last), 0
        while net != goal:
            touching = [unit for unit in units if unit.group is None and net in unit.terminals]
            if len(touching) != 1:
                raise CheckFailure("cell %s: the series chain %s from %s breaks after %s, where %s"
                                   % (cell_name, group, first, plural(index, "unit"),
                                      "no free unit goes on" if not touching
                                      else "%d free units meet" % len(touching)))
            index += 1
            unit = touching[0]
            unit.group, unit.name = group, "%s_%d" % (group, index)
            net = unit.terminals[1] if unit.terminals[0] == net else unit.terminals[0]
        log("group %s: %s in series from %s to %s" % (group, plural(index, "unit"), first, last))

    # The rest must be dummies with both ends on one labelled net
    labelled = set().union(*port_nets.values()) if port_nets else set()
    for unit in units:
        if unit.group is None:
            if unit.terminals[0] != unit.terminals[1] or unit.terminals[0] not in labelled:
                raise CheckFailure("cell %s: resistor unit at x = %.3f um is in no group and not a tied-off dummy"
                                   % (cell_name, unit.x))
            unit.group, unit.name = "dummy", "dummy"
    return layout, rows_of(layout, [(unit.box, unit) for unit in units])


def judge_interdigitation(path, cell_name, series, parallel):
    layout, rows = array_units(path, cell_name, series, parallel)
    groups = [group for group, _, _ in parallel + series]
    letters = {group: (group[-1] if group[-1].isalpha() else group[0]).upper() for group in groups}
    for number, row in enumerate(rows, 1):
        units = [unit for _, unit in row["items"]]
        log("row %d at y = %.3f um: %s, %s" % (
            number, um(layout, row["bottom"]), plural(len(units), "unit"),
            "".join(letters.get(unit.group, "D") for unit in units)))

        # Dummy units at both ends
        for side, unit in (("left", units[0]), ("right", units[-1])):
            if unit.group != "dummy":
                fail_in(cell_name, number, "the %s end holds %s at x = %.3f um, not a dummy unit"
                        % (side, unit.name, unit.x))

        # No two neighbours of one group, but for the pair that straddles the mirror line
        mirror = (units[0].x + units[-1].x) / 2.0
        for left, right in zip(units, units[1:]):
            if left.group == right.group and left.group != "dummy":
                middle = (left.x + right.x) / 2.0
                if abs(middle - mirror) > CENTROID_TOLERANCE_UM:
                    fail_in(cell_name, number, "%s at x = %.3f um and %s at x = %.3f um are neighbours of "
                            "one group away from the mirror line at x = %.3f um"
                            % (left.name, left.x, right.name, right.x, mirror))

        # One centroid along the row for every group, judged on the widest pair
        centroids = {}
        for group in groups:
            members = [unit for unit in units if unit.group == group]
            if members:
                total = sum(unit.area for unit in members)
                centroids[group] = sum(unit.area * unit.x for unit in members) / total
                log("row %d, group %s: %s, centroid x = %.4f um" % (number, group, plural(len(members), "unit"),
                                                                  centroids[group]))
        missing = [group for group in groups if group not in centroids]
        if missing:
            fail_in(cell_name, number, "group %s has no unit in the row" % ", ".join(missing))
        pairs = [(first, second) for first in groups for second in groups if first < second]
        if not pairs:
            continue
        first, second = max(pairs, key=lambda pair: abs(centroids[pair[0]] - centroids[pair[1]]))
        spread = abs(centroids[first] - centroids[second])
        if spread > CENTROID_TOLERANCE_UM:
            fail_in(cell_name, number, "the centroid of %s at x = %.4f um lies %.4f um from that of %s at "
                    "x = %.4f um (tolerance %.3f um)" % (first, centroids[first], spread, second,
                                                        centroids[second], CENTROID_TOLERANCE_UM))
    return "%s of %s: %s share one centroid, with a dummy unit at each end and no neighbours of one group " \
        "away from the mirror line" % (plural(len(rows), "row"), cell_name, ", ".join(groups))


def main():
    parser = argparse.ArgumentParser(description="Check matched devices in a layout: common centroid, "
                                     "dummy fingers and resistor interdigitation.")
    parser.add_argument("check", choices=["centroid", "dummies", "interdigitation"])
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", required=True, help="cell to check")
    parser.add_argument("--pair", nargs=2, metavar="NET",
                        help="nets of the two matched devices: their gates, or their drains with --by drain")
    parser.add_argument("--by", choices=["gate", "drain"], default="gate",
                        help="name a finger by the net of its gate (default) or of a source/drain strip "
                        "beside it, for pairs that share their gate")
    parser.add_argument("--gate", metavar="NET",
                        help="with --by drain, count only fingers whose gate is on this net, so that a "
                        "cascode on the same drain net is left out")
    parser.add_argument("--series", nargs=3, action="append", default=[], metavar=("GROUP", "FROM", "TO"),
                        help="a group of units in series between two labelled nets")
    parser.add_argument("--parallel", nargs=3, action="append", default=[], metavar=("GROUP", "A", "B"),
                        help="a group of units in parallel between two labelled nets")
    arguments = parser.parse_args()

    name = arguments.check
    log("%s check: %s, cell %s%s" % (name, arguments.gds, arguments.cell,
                                     ", devices by drain" if arguments.by == "drain" else ""))
    try:
        if name == "interdigitation":
            if arguments.by != "gate" or arguments.gate:
                raise CheckFailure("--by drain and --gate apply to the centroid and dummies checks only")
            if not arguments.series and not arguments.parallel:
                raise CheckFailure("no resistor group given (--series or --parallel)")
            summary = judge_interdigitation(arguments.gds, arguments.cell, arguments.series, arguments.parallel)
        else:
            if not arguments.pair:
                raise CheckFailure("no matched pair given (--pair NET NET)")
            if arguments.gate and arguments.by != "drain":
                raise CheckFailure("--gate NET names the shared gate of a pair judged --by drain")
            judge = judge_centroid if name == "centroid" else judge_dummies
            summary = judge(arguments.gds, arguments.cell, arguments.pair, arguments.by, arguments.gate)
    except CheckFailure as failure:
        log("%s: FAIL: %s" % (name, failure))
        return 1
    except Exception as error:
        traceback.print_exc()
        log("%s: FAIL: internal error: %s" % (name, error))
        return 1
    log("%s: PASS: %s" % (name, summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
