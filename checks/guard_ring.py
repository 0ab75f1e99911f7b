#!/usr/bin/env python3
# Substrate guard ring check

import argparse
import sys
import traceback

import klayout.db as db

from layout_nets import (DIFF, NWELL, POLY, PSDM, TAP, CheckFailure, Connectivity, describe,
                         load_cell, log, plural, um, where)

# Closing distances tried to locate a gap, in um
GAP_PROBE_UM = [0.05, 0.1, 0.2, 0.35, 0.5, 1.0, 2.0, 3.5, 5.0]

# Outside gates listed one by one
REPORT_LIMIT = 4


def hole_region(polygon):
    hull = db.Polygon(list(polygon.each_point_hull()))
    return db.Region(hull) - db.Region(polygon)


# Gap search
def locate_gap(layout, ptap, gates):
    for distance_um in GAP_PROBE_UM:
        distance = int(round(distance_um / layout.dbu))
        closed = ptap.sized(distance, distance, 2).sized(-distance, -distance, 2).merged()
        fill = closed - ptap
        for polygon in closed.each_merged():
            if polygon.holes() == 0:
                continue
            holes = hole_region(polygon)
            if gates.inside(holes).is_empty():
                continue
            pieces = fill.interacting(holes)
            if pieces.is_empty():
                continue
            spots = []
            for piece in pieces.each_merged():
                box = piece.bbox()
                width = um(layout, min(box.width(), box.height()))
                spots.append("near %s, %.3f um wide" % (where(layout, box), width))
            return spots, pieces
    return [], db.Region()


# Gate naming
def gate_name(layout, connectivity, gate):
    box = gate.bbox()
    names = connectivity.names_touching(connectivity.poly, db.Region(gate))
    gate_net = "gate net " + describe(names) if names else "unlabelled gate"
    return "gate at %s (%s, %.3f x %.3f um)" % (
        where(layout, box), gate_net, um(layout, box.width()), um(layout, box.height()))


# Judgement
def judge(path, cell_name, net_name):
    layout, cell = load_cell(path, cell_name)
    connectivity = Connectivity(layout, cell)

    # Find the devices
    gates = (connectivity.poly & connectivity.diff).merged()
    gate_list = list(gates.each())
    log("cell %s: %s (poly %d/%d over diff %d/%d)" % (cell_name, plural(len(gate_list), "gate"), *POLY, *DIFF))
    if not gate_list:
        raise CheckFailure("cell %s contains no device (no poly over diff)" % cell_name)

    # Find the closed p+ tap rings
    ptap = connectivity.ptap.merged()
    rings = [polygon for polygon in ptap.each_merged() if polygon.holes() > 0]
    log("p+ substrate tap: %d shapes, %d with a hole" % (ptap.count(), len(rings)))
    if ptap.is_empty():
        raise CheckFailure("cell %s has no p+ substrate tap (tap %d/%d under psdm %d/%d outside nwell %d/%d)"
                           % ((cell_name,) + TAP + PSDM + NWELL))

    # Find the gates that every ring encloses
    enclosed_by = {index: [] for index in range(len(gate_list))}
    ring_names = []
    ring_places = []
    for ring_index, ring in enumerate(rings):
        holes = hole_region(ring)
        names = connectivity.names_touching(connectivity.ptap, db.Region(ring))
        ring_names.append(names)
        box = ring.bbox()
        ring_places.append("ring %d from (%.3f, %.3f) to (%.3f, %.3f) um" % (
            ring_index + 1, um(layout, box.left), um(layout, box.bottom),
            um(layout, box.right), um(layout, box.top)))
        count = 0
        for gate_index, gate in enumerate(gate_list):
            if not db.Region(gate).inside(holes).is_empty():
                enclosed_by[gate_index].append(ring_index)
                count += 1
        log("%s: net %s, encloses %s" % (ring_places[-1], describe(names), plural(count, "gate")))

    # Report gates outside every ring
    outside = [gate_list[index] for index, rings_of_gate in enclosed_by.items() if not rings_of_gate]
    if outside:
        for gate in outside[:REPORT_LIMIT]:
            log("outside: %s" % gate_name(layout, connectivity, gate))
        if len(outside) > REPORT_LIMIT:
            log("outside: %d more gates" % (len(outside) - REPORT_LIMIT))
        first = gate_name(layout, connectivity, outside[0])
        count = "%d of %d gates %s" % (len(outside), len(gate_list), "is" if len(outside) == 1 else "are")
        spots, pieces = locate_gap(layout, ptap, db.Region(outside[0]))
        gap = ""
        if spots:
            names = connectivity.names_touching(connectivity.ptap, pieces)
            gap = "the tap ring (net %s) has a gap %s, so " % (describe(names), "; ".join(spots))
        if not rings:
            raise CheckFailure("no closed p+ tap ring in %s: %s%s not enclosed (first: %s)"
                               % (cell_name, gap, count, first))
        raise CheckFailure("%s%s outside every closed p+ tap ring (first: %s)" % (gap, count, first))

    # Require every gate to have an enclosing ring on the net
    wrong = [rings_of_gate for rings_of_gate in enclosed_by.values()
             if not any(ring_names[ring] == {net_name} for ring in rings_of_gate)]
    if wrong:
        ring = wrong[0][0]
        names = ring_names[ring]
        if not names:
            ring_net = "is not connected to any labelled net"
        elif net_name in names:
            ring_net = "shorts %s to %s" % (net_name, describe(names - {net_name}))
        else:
            ring_net = "is on net %s instead of %s" % (describe(names), net_name)
        raise CheckFailure("%s %s, so %d of %d gates have no ring on %s"
                           % (ring_places[ring], ring_net, len(wrong), len(gate_list), net_name))

    used = sorted({ring for rings_of_gate in enclosed_by.values() for ring in rings_of_gate})
    return "all %s of %s sit inside %s on %s" % (
        plural(len(gate_list), "gate"), cell_name, plural(len(used), "closed p+ tap ring"), net_name)


def main():
    parser = argparse.ArgumentParser(description="Check that every gate of a cell sits inside a "
                                     "closed p+ substrate tap ring on a given net.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", required=True, help="cell to check")
    parser.add_argument("--net", default="VSS", help="net of the ring (default VSS)")
    arguments = parser.parse_args()

    log("guard ring check: %s, cell %s, net %s" % (arguments.gds, arguments.cell, arguments.net))
    try:
        summary = judge(arguments.gds, arguments.cell, arguments.net)
    except CheckFailure as failure:
        log("guard ring: FAIL: %s" % failure)
        return 1
    except Exception as error:
        traceback.print_exc()
        log("guard ring: FAIL: internal error: %s" % error)
        return 1
    log("guard ring: PASS: %s" % summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
