# Layers and net tracing for the own layout checks

import os

import klayout.db as db

# Layer numbers from sky130A.lyp in $PDK_ROOT/sky130A/libs.tech/klayout/tech
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_LABEL = (66, 5)
POLY_RESISTOR = (66, 13)

# Conductors from the tap upwards, each with the layers that carry its net labels
STACK = [
    ("ptap", None, [(65, 5), (65, 44)]),
    ("licon", (66, 44), []),
    ("li1", (67, 20), [(67, 5), (67, 16), (67, 20)]),
    ("mcon", (67, 44), []),
    ("met1", (68, 20), [(68, 5), (68, 16), (68, 20)]),
    ("via", (68, 44), []),
    ("met2", (69, 20), [(69, 5), (69, 16), (69, 20)]),
    ("via2", (69, 44), []),
    ("met3", (70, 20), [(70, 5), (70, 16), (70, 20)]),
    ("via3", (70, 44), []),
    ("met4", (71, 20), [(71, 5), (71, 16), (71, 20)]),
    ("via4", (71, 44), []),
    ("met5", (72, 20), [(72, 5), (72, 16), (72, 20)]),
]


class CheckFailure(Exception):
    pass


def log(message):
    print(message, flush=True)


def um(layout, value):
    return value * layout.dbu


def where(layout, box):
    center = box.center()
    return "(%.3f, %.3f) um" % (um(layout, center.x), um(layout, center.y))


def plural(count, noun):
    return "%d %s%s" % (count, noun, "" if count == 1 else "s")


def describe(names):
    return ", ".join(sorted(names)) if names else "unlabelled"


def inner_point(polygon):
    """A point inside a polygon: the centre of its first trapezoid"""
    for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
        return piece.bbox().center()
    raise CheckFailure("empty polygon at %s" % polygon.bbox())


# Input
def load_cell(path, cell_name):
    if not os.path.isfile(path):
        raise CheckFailure("GDS file %s does not exist" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckFailure("cannot read %s: %s" % (path, str(error).splitlines()[0]))

    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise CheckFailure("%s has no cell %s (top cells: %s)" % (path, cell_name, tops))

    log("read %s: %d cells, dbu %g um" % (path, layout.cells(), layout.dbu))

    # Flatten the cell so that devices and labels in subcells count alike
    cell.flatten(True)
    return layout, cell


# Connectivity
class Connectivity:
    """Nets of a flat cell from the p+ tap, poly and the metal stack, named by their labels

    A poly resistor's body (poly under the resistor marker) is left out of the poly conductor,
    so that its two heads stay on their own nets. With source_drain, the diffusion beside the
    gates (diff less poly) joins li1 through licon as well.
    """

    def __init__(self, layout, cell, source_drain=False):
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def polygons(spec):
            return self.l2n.make_polygon_layer(layout.layer(*spec), "%d/%d" % spec)

        self.nwell = polygons(NWELL)
        self.diff = polygons(DIFF)
        self.tap = polygons(TAP)
        self.psdm = polygons(PSDM)
        self.poly_drawn = polygons(POLY)
        self.resistor_marker = polygons(POLY_RESISTOR)
        self.ptap = (self.tap & self.psdm) - self.nwell
        self.l2n.register(self.ptap, "ptap")
        self.poly = self.poly_drawn - self.resistor_marker
        self.l2n.register(self.poly, "poly")

        self.conductors = {"ptap": self.ptap}
        self.labels = []
        previous = None
        for name, spec, label_specs in STACK:
            region = self.conductors[name] if spec is None else polygons(spec)
            self.conductors[name] = region
            self.l2n.connect(region)
            if previous is not None:
                self.l2n.connect(previous, region)
            for label_spec in label_specs:
                texts = self.l2n.make_text_layer(layout.layer(*label_spec), "%d/%d.text" % label_spec)
                self.l2n.connect(region, texts)
                self.labels.append(texts)
            previous = region

        # Attach the poly through licon so that a gate can be named by its net
        self.l2n.connect(self.poly)
        self.l2n.connect(self.poly, self.conductors["licon"])
        poly_texts = self.l2n.make_text_layer(layout.layer(*POLY_LABEL), "%d/%d.text" % POLY_LABEL)
        self.l2n.connect(self.poly, poly_texts)
        self.labels.append(poly_texts)

        # Attach the source and drain strips only where asked, so that the nets seen by the
        # other checks stay exactly as they were
        self.source_drain = None
        if source_drain:
            self.source_drain = self.diff - self.poly_drawn
            self.l2n.register(self.source_drain, "source_drain")
            self.l2n.connect(self.source_drain)
            self.l2n.connect(self.source_drain, self.conductors["licon"])

        self.l2n.extract_netlist()
        circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.nets = list(circuit.each_net()) if circuit else []

    def label_names(self, net):
        names = set()
        for texts in self.labels:
            shapes = db.Shapes()
            self.l2n.shapes_of_net(net, texts, True, shapes)
            names.update(shape.text_string for shape in shapes.each() if shape.is_text())
        return names

    def nets_touching(self, layer, region):
        found = []
        for net in self.nets:
            shapes = self.l2n.shapes_of_net(net, layer, True)
            if not shapes.is_empty() and not shapes.interacting(region).is_empty():
                found.append(net)
        return found

    def names_touching(self, layer, region):
        names = set()
        for net in self.nets_touching(layer, region):
            names.update(self.label_names(net))
        return names

    def poly_net(self, polygon):
        """The net of the poly conductor under a polygon, or None where there is no poly"""
        return self.l2n.probe_net(self.poly, inner_point(polygon))

    def source_drain_net(self, polygon):
        """The net of the source/drain strip under a polygon, or None where there is none"""
        return self.l2n.probe_net(self.source_drain, inner_point(polygon))

    def all_label_names(self):
        """Every label string of the cell on a layer that names a net"""
        return {text.string for texts in self.labels for text in texts.each()}

    def net_name(self, net):
        """A net's labels joined, or 'unlabelled'"""
        return describe(self.label_names(net)) if net is not None else "no net"
