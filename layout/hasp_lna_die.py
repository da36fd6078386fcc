# hasp_lna_die layout

import argparse
import math
import os
import sys

import klayout.db as db

import common

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from hasp_lna import ReadoutError, read_text  # noqa: E402
from hasp_lna.fingers import instance_lines, read_subckts  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL_GDS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
STDCELL_SPICE = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
DIE_NETLIST = os.path.join(ROOT, "spice/hasp_lna_die.spice")
LEAF_NETLISTS = os.path.join(ROOT, "build/xschem")
TOP = "hasp_lna_die"
LEAVES = ("lna_core", "bias_cgm", "test_switch", "rf_detector")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
}
PIN = (8, 2)
LABEL = 25
BOUNDARY = (189, 4)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Via between METALS[i] and METALS[i + 1]: name, size, space, enclosure in the metal below and above
VIAS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05), ("Via3", 0.19, 0.29, 0.05, 0.05),
        ("Via4", 0.19, 0.29, 0.05, 0.05), ("TopVia1", 0.42, 0.42, 0.1, 0.42), ("TopVia2", 0.9, 1.06, 0.5, 0.5)]

# Least width and space of each metal, and the space kept from another net's shapes while drawing,
# which covers the wider space beside a wide line
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64,
         "TopMetal2": 2.0}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64,
         "TopMetal2": 2.0}
KEEP = {"Metal1": 0.58, "Metal2": 0.61, "Metal3": 0.61, "Metal4": 0.61, "Metal5": 0.61, "TopMetal1": 2.0,
        "TopMetal2": 5.2}

# Least side of a square pad, from the least area of each metal
PAD = {"Metal1": 0.3, "Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39, "Metal5": 0.39, "TopMetal1": 1.64,
       "TopMetal2": 2.0}

# Area the die level is drawn within
AREA_TARGET_UM2 = 100000.0

# Picture, the lower layers solid and the cap layers open, so the devices show through the plates
STYLES = [("Activ", 0x2ca02c, 0), ("GatPoly", 0xd62728, 0), ("Metal1", 0x1f77b4, 5), ("Metal2", 0x9467bd, 5),
          ("Metal3", 0x17becf, 4), ("Metal4", 0xbcbd22, 8), ("Metal5", 0x8c564b, 1), ("MIM", 0xf4b6d2, 3),
          ("TopMetal1", 0xff7f0e, 8), ("TopMetal2", 0x7f7f7f, 9)]


# Netlists

def die_netlist():
    """The die level's ports and, for each instance, its cell and the die net on each cell port."""
    paths = [DIE_NETLIST, STDCELL_SPICE] + [os.path.join(LEAF_NETLISTS, f"{cell}.spice") for cell in LEAVES]
    try:
        subckts = read_subckts([(path, read_text(path)) for path in paths])
    except ReadoutError as error:
        raise SystemExit(f"hasp_lna_die: error: {error}")
    if TOP not in subckts:
        raise SystemExit(f"hasp_lna_die: error: {DIE_NETLIST} has no .subckt {TOP}")
    ports, body = subckts[TOP]
    instances = {}
    for name, nets, cell, _ in instance_lines(body):
        if cell not in subckts:
            raise SystemExit(f"hasp_lna_die: error: no netlist defines {cell}, which {name} places")
        pins = subckts[cell][0]
        if len(pins) != len(nets):
            raise SystemExit(f"hasp_lna_die: error: {name} has {len(nets)} nets, {cell} {len(pins)} ports")
        instances[name] = (cell, dict(zip(pins, nets)))
    return ports, instances


# Cells

def metal_nets(layout, cell):
    """Each metal net of a cell with its shapes per metal layer, named by its label where it has one."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers, texts = {}, {}
    for name in METALS + [via[0] for via in VIAS]:
        layers[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)
    for name in METALS:
        texts[name] = l2n.make_text_layer(layout.layer(LAYERS[name][0], LABEL), f"{name}.label")
        l2n.connect(layers[name])
        l2n.connect(layers[name], texts[name])
    for index, via in enumerate(VIAS):
        l2n.connect(layers[METALS[index]], layers[via[0]])
        l2n.connect(layers[via[0]], layers[METALS[index + 1]])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    nets = {}
    for net in circuit.each_net():
        name = net.name or f"${net.cluster_id}"
        shapes = {}
        for layer in METALS:
            region = db.Region()
            region += l2n.shapes_of_net(net, layers[layer], True)
            if not region.is_empty():
                shapes[layer] = region.merged()
        if shapes:
            if name in nets:
                raise SystemExit(f"hasp_lna_die: error: {cell.name} has two nets labelled {name}")
            nets[name] = shapes
    return nets


class Source:
    """A cell read from a GDS file, with its labelled nets."""

    def __init__(self, path, name):
        if not os.path.isfile(path):
            raise SystemExit(f"hasp_lna_die: error: {path} is missing")
        self.layout = db.Layout()
        self.layout.read(path)
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise SystemExit(f"hasp_lna_die: error: {path} has no cell {name}")
        self.name = name
        self.nets = metal_nets(self.layout, self.cell)

        # Place a kit cell by its boundary, which its wells overhang
        boundary = db.Region(self.cell.shapes(self.layout.layer(*BOUNDARY))).bbox()
        self.box = self.cell.bbox() if boundary.empty() else boundary
        self.pins = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*PIN))).merged()
        self.cuts = {via[0]: db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYERS[via[0]])))
                     for via in VIAS}


class Placed:
    """A cell placed in the die, with its nets in die coordinates and named as the die level names them."""

    def __init__(self, die, instance, source, ports, x, y):
        self.instance, self.source, self.name = instance, source, source.name
        box = source.box
        trans = db.Trans(db.Vector(int(round(x / die.dbu)) - box.left, int(round(y / die.dbu)) - box.bottom))
        self.trans = trans
        self.box = trans * box
        die.top.insert(db.CellInstArray(die.copy(source), trans))

        # Name each net as the die level does: a port by its die net, anything else as the cell's own
        self.nets = {}
        missing = [port for port in ports if port not in source.nets]
        if missing:
            raise SystemExit(f"hasp_lna_die: error: {source.name} has no label for {', '.join(missing)}")
        for name, shapes in source.nets.items():
            net = ports.get(name, f"{instance}.{name}")
            self.nets[net] = {layer: region.transformed(trans) for layer, region in shapes.items()}
            for layer, region in self.nets[net].items():
                die.occupy(net, layer, region)
        self.ports = {port: ports[port] for port in ports}
        for name, region in source.cuts.items():
            die.cuts[name] += region.transformed(trans)

    def shapes(self, port, layer):
        return self.nets[self.ports[port]].get(layer, db.Region())

    def edges(self, port, side):
        """Where a port's metal meets the cell's side (left, right, bottom, top): the longest span of
        each metal, as (layer, box in um)."""
        box = self.box
        band = {"left": db.Box(box.left, box.bottom, box.left + 10, box.top),
                "right": db.Box(box.right - 10, box.bottom, box.right, box.top),
                "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + 10),
                "top": db.Box(box.left, box.top - 10, box.right, box.top)}[side]
        found = []
        for layer in METALS:
            region = (self.shapes(port, layer) & db.Region(band)).merged()
            if not region.is_empty():
                spans = sorted((polygon.bbox() for polygon in region.each()), key=lambda b: -(b.width() + b.height()))
                found.append((layer, um(spans[0])))
        return found

    def edge(self, port, layer, side):
        """The box where a port's metal on layer meets the cell's side, in um."""
        for found, box in self.edges(port, side):
            if found == layer:
                return box
        raise SystemExit(f"hasp_lna_die: error: {self.name} {port} has no {layer} on its {side} side")


# Drawing

class Die:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.dbu = self.layout.dbu
        self.top = self.layout.create_cell(TOP)
        self.layers = LAYERS
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.copies = {}
        self.occupied = {layer: {} for layer in METALS}
        self.cuts = {via[0]: db.Region() for via in VIAS}
        self.drawn = {}

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index[layer])).merged()

    def copy(self, source):
        """The die's copy of a source cell, made once."""
        if source.name not in self.copies:
            cell = self.layout.create_cell(source.name)
            cell.copy_tree(source.cell)
            self.copies[source.name] = cell.cell_index()
        return self.copies[source.name]

    def occupy(self, net, layer, region):
        if layer in self.occupied:
            held = self.occupied[layer]
            held[net] = (held[net] + region).merged() if net in held else region.dup()

    def box(self, x1, y1, x2, y2):
        return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(self.dbu)

    def rect(self, net, layer, x1, y1, x2, y2):
        box = self.box(x1, y1, x2, y2)
        self.top.shapes(self.index[layer]).insert(box)
        self.occupy(net, layer, db.Region(box))
        self.drawn.setdefault(net, {}).setdefault(layer, []).append(box)
        return box.to_dtype(self.dbu)

    def label(self, layer, text, x, y, right=False):
        label = db.DText(text, x, y)
        if right:
            label.halign = db.HAlign.HAlignRight
        self.top.shapes(self.layout.layer(LAYERS[layer][0], LABEL)).insert(label)

    def vias(self, level, x1, y1, x2, y2):
        """As many cuts of one via level as fit in the box, inside the enclosure of both metals."""
        name, size, space, below, above = VIAS[level]
        margin = max(below, above)
        pitch = size + space
        columns = int(math.floor((x2 - x1 - 2 * margin - size) / pitch + 1e-6)) + 1
        rows = int(math.floor((y2 - y1 - 2 * margin - size) / pitch + 1e-6)) + 1
        if columns < 1 or rows < 1:
            raise SystemExit(f"hasp_lna_die: error: no room for {name} in ({x1:.3f},{y1:.3f};{x2:.3f},{y2:.3f})")
        left = common.snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        bottom = common.snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                cut = db.DBox(x, y, x + size, y + size)
                self.top.shapes(self.index[name]).insert(cut)
                self.cuts[name].insert(cut.to_itype(self.dbu))

    def cut_clear(self, level, x, y):
        """Whether one cut of a via level centred on (x, y) keeps the via space from every other cut."""
        name, size, space = VIAS[level][:3]
        grown = db.DBox(x - size / 2 - space, y - size / 2 - space, x + size / 2 + space, y + size / 2 + space)
        return self.cuts[name].interacting(db.Region(grown.to_itype(self.dbu))).is_empty()

    def stack(self, net, lower, upper, x1, y1, x2, y2):
        """Metal on every level from lower to upper over the box, with vias between."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(net, METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.vias(level, x1, y1, x2, y2)

    def clear(self, net, layer, box, keep=None):
        """Whether a box on layer keeps its distance from every other net."""
        grown = db.Region(box.enlarged(int(round((KEEP[layer] if keep is None else keep) / self.dbu))))
        return all(region.interacting(grown).is_empty()
                   for other, region in self.occupied[layer].items() if other != net)


def pad(level):
    """Side of the square metal pad on METALS[level] in a one-cut via stack."""
    sizes = [WIDTH[METALS[level]], PAD[METALS[level]]]
    for via in VIAS[max(level - 1, 0):level + 1]:
        sizes.append(via[1] + 2 * max(via[3], via[4]))
    return max(sizes)


def access(die, placed, port, side, exit_layer, width, near=None, beyond=0.0, finish=None):
    """Leave a cell from the metal of one of its ports that lies inside it.

    Looks for a point on the port's metal, on exit_layer or below, from which a via stack up to
    exit_layer and a straight strap of the given width out through the cell's side keep clear of
    every other net, draws them, and returns the box of the strap (die coordinates, um). With no
    side, only the stack is drawn, and its top pad is returned. With finish, the strap's far end
    is lifted from exit_layer to that layer, and the lift's pads must keep clear too.
    """
    net = placed.ports[port]
    top = METALS.index(exit_layer)
    box = placed.box.to_dtype(die.dbu)
    step = 0.1
    best = None
    for level in range(top, -1, -1):
        layer = METALS[level]
        own = placed.shapes(port, layer)
        if own.is_empty():
            continue
        half = (pad(level) if level < top else width) / 2
        for polygon in own.each():
            for piece in polygon.decompose_trapezoids():
                piece = piece.bbox().to_dtype(die.dbu)
                if piece.width() < 2 * half - 1e-6 or piece.height() < 2 * half - 1e-6:
                    continue
                horizontal = side in ("bottom", "top", None)
                low, high = (piece.left, piece.right) if horizontal else (piece.bottom, piece.top)
                middle = piece.center().y if horizontal else piece.center().x
                count = int((high - low - 2 * half) / step) + 1
                for k in range(count):
                    along = common.snap(low + half + k * step)
                    x, y = (along, middle) if horizontal else (middle, along)
                    x, y = common.snap(x), common.snap(y)
                    cost = strap_length(box, side, x, y)
                    if near is not None:
                        cost += sum(abs(value - aim) for value, aim in zip((x, y), near) if aim is not None)
                    if best is not None and cost >= best[0]:
                        continue
                    if fits(die, net, own, level, top, side, box, x, y, width, beyond, finish):
                        best = (cost, level, x, y)
    if best is None:
        raise SystemExit(f"hasp_lna_die: error: no way out of {placed.name} for {port} on {exit_layer} "
                         f"through its {side} side")
    _, level, x, y = best
    strap = draw_access(die, net, level, top, side, box, x, y, width, beyond)
    if finish is not None:
        end = far_end(strap, side)
        lift(die, net, exit_layer, finish, end.x, end.y)
    return strap


def far_end(strap, side):
    return {"bottom": db.DPoint(strap.center().x, strap.bottom), "top": db.DPoint(strap.center().x, strap.top),
            "left": db.DPoint(strap.left, strap.center().y), "right": db.DPoint(strap.right, strap.center().y)}[side]


def lift_pads(lower, upper, x, y):
    """The metal pads of a one-cut stack from lower to upper at (x, y): (layer, box) pairs."""
    first, last = METALS.index(lower), METALS.index(upper)
    step = 1 if last >= first else -1
    pads = []
    for level in range(first, last + step, step):
        half = pad(level) / 2
        pads.append((METALS[level], db.DBox(x - half, y - half, x + half, y + half)))
    return pads


def lift(die, net, lower, upper, x, y):
    """A one-cut via stack between two metals at (x, y), refused where a pad comes near another net."""
    x, y = common.snap(x), common.snap(y)
    pads = lift_pads(lower, upper, x, y)
    for layer, box in pads:
        if not die.clear(net, layer, box.to_itype(die.dbu), SPACE[layer]):
            raise SystemExit(f"hasp_lna_die: error: the {net} stack at ({x:.2f}, {y:.2f}) comes near another "
                             f"net on {layer}")
    first, last = sorted((METALS.index(lower), METALS.index(upper)))
    if not all(die.cut_clear(level, x, y) for level in range(first, last)):
        raise SystemExit(f"hasp_lna_die: error: the {net} stack at ({x:.2f}, {y:.2f}) comes near another cut")
    for layer, box in pads:
        die.rect(net, layer, box.left, box.bottom, box.right, box.top)
    for level in range(first, last):
        half = min(pad(level), pad(level + 1)) / 2
        die.vias(level, x - half, y - half, x + half, y + half)


def strap_length(box, side, x, y):
    if side is None:
        return 0.0
    return {"bottom": y - box.bottom, "top": box.top - y, "left": x - box.left, "right": box.right - x}[side]


def strap_box(box, side, x, y, width, beyond):
    half = width / 2
    return {"bottom": db.DBox(x - half, box.bottom - beyond, x + half, y + half),
            "top": db.DBox(x - half, y - half, x + half, box.top + beyond),
            "left": db.DBox(box.left - beyond, y - half, x + half, y + half),
            "right": db.DBox(x - half, y - half, box.right + beyond, y + half)}[side]


def fits(die, net, own, level, top, side, box, x, y, width, beyond, finish=None):
    dbu = die.dbu
    if level < top:
        # The landing pad must lie on the port's own metal
        half = pad(level) / 2
        landing = db.DBox(x - half, y - half, x + half, y + half).to_itype(dbu)
        if not (db.Region(landing) - own).is_empty():
            return False
        for upper in range(level + 1, top):
            half = pad(upper) / 2
            if not die.clear(net, METALS[upper], db.DBox(x - half, y - half, x + half, y + half).to_itype(dbu)):
                return False
        if not all(die.cut_clear(current, x, y) for current in range(level, top)):
            return False
    half = max(width, pad(top)) / 2
    strap = db.DBox(x - half, y - half, x + half, y + half) if side is None else \
        strap_box(box, side, x, y, max(width, pad(top) if level < top else width), beyond)
    if not die.clear(net, METALS[top], strap.to_itype(dbu)):
        return False
    if finish is not None:
        end = far_end(strap_box(box, side, x, y, width, beyond), side)
        for layer, landing in lift_pads(METALS[top], finish, end.x, end.y):
            if not die.clear(net, layer, landing.to_itype(dbu)):
                return False
        first, last = sorted((top, METALS.index(finish)))
        if not all(die.cut_clear(current, common.snap(end.x), common.snap(end.y)) for current in range(first, last)):
            return False
    return True


def draw_access(die, net, level, top, side, box, x, y, width, beyond):
    for current in range(level, top):
        half = pad(current) / 2
        die.rect(net, METALS[current], x - half, y - half, x + half, y + half)
        upper = pad(current + 1) / 2 if current + 1 < top else max(pad(current + 1), width) / 2
        cut = min(half, upper)
        die.vias(current, x - cut, y - cut, x + cut, y + cut)
    half = max(pad(top), width) / 2
    landing = db.DBox(x - half, y - half, x + half, y + half)
    if level < top:
        die.rect(net, METALS[top], landing.left, landing.bottom, landing.right, landing.top)
    if side is None:
        return landing
    strap = strap_box(box, side, x, y, width, beyond)
    die.rect(net, METALS[top], strap.left, strap.bottom, strap.right, strap.top)
    return strap


# Kit cells

def pin_box(die, placed, port):
    """The largest pin shape of a kit cell's port, in um."""
    pins = placed.source.pins.transformed(placed.trans) & placed.shapes(port, "Metal1")
    boxes = [piece.bbox() for polygon in pins.each() for piece in polygon.decompose_trapezoids()]
    if not boxes:
        raise SystemExit(f"hasp_lna_die: error: {placed.instance} has no pin shape for {port}")
    return max(boxes, key=lambda box: box.area()).to_dtype(die.dbu)


def pin_stack(die, placed, port, upper, y=None):
    """A Via1 inside a kit cell's pin and a stack of pads over it up to upper; returns its centre.

    The pins are narrower than a Via1 with its end enclosure on all four sides, so the cut keeps
    its end enclosure along the pin and sits in the pin's own Metal1, which is not widened.
    """
    net = placed.ports[port]
    box = pin_box(die, placed, port)
    x = common.snap(box.center().x)
    y = common.snap(min(max(box.center().y if y is None else y, box.bottom + 0.145), box.top - 0.145))
    die.top.shapes(die.index["Via1"]).insert(db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    for level in range(1, METALS.index(upper) + 1):
        half = pad(level) / 2
        die.rect(net, METALS[level], x - half, y - half, x + half, y + half)
        if level < METALS.index(upper):
            upper_half = pad(level + 1) / 2
            cut = min(half, upper_half)
            die.vias(level, x - cut, y - cut, x + cut, y + cut)
    return x, y


def place_row(die, sources, instances, names, x, y):
    """Kit cells abutted in a row from x with their boundaries' bottom on y, rails joined past both ends."""
    row = []
    for name in names:
        cell, ports = instances[name]
        placed = Placed(die, name, sources[cell], ports, x, y)
        row.append(placed)
        x = placed.box.right * die.dbu
    return row


# Floorplan

BOTTOM_CHANNEL = 5.5        # below the core: s, vss and the tracks to the lane
LANE_GAP = 2.0              # core to the lane on its right
TRACK_PITCH = 1.0
VSS_BUS = (1.0, 4.0)        # top channel's Metal5 bus, above the core
VDD_BUS = 3.0               # top channel's TopMetal1 bus, its height
CELL_GAP = 3.0              # between cells in the top row
EDGE = 1.0                  # straps beyond the outermost cells to the die's edge

# Kit cells in their row, left to right, and how their pins join the tracks
ROW = ("xbuf_tsw", "xbuf_det", "xbuf_en", "xinv_hi", "xbuf_lo", "xbuf_gs")
GS_ON = (("xinv_hi", "A"), ("xbuf_lo", "A"), ("xbuf_gs", "X"))
ROW_OUTPUTS = (("xbuf_tsw", "X", "tsw_on"), ("xbuf_det", "X", "det_on"), ("xbuf_en", "X", "en_core"),
               ("xinv_hi", "Y", "gain_hi"), ("xbuf_lo", "X", "gain_lo"))
ROW_INPUTS = ("xbuf_tsw", "xbuf_det", "xbuf_en", "xbuf_gs")

# Top channel's Metal3 tracks from the bottom: the lane's nets lowest, then those the top row drops to
TRACKS = ("ibias", "gain_hi", "gain_lo", "en_core", "idet", "det_on")


def um(box):
    return box.to_dtype(0.001)


def assemble(die, sources, instances):
    placed = {}

    def place(name, x, y):
        cell, ports = instances[name]
        placed[name] = Placed(die, name, sources[cell], ports, x, y)
        return placed[name]

    # Place the core above the bottom channel, and the switch right of its output in the top channel
    core = place("xcore", 0.0, BOTTOM_CHANNEL)
    core_box = um(core.box)
    out = core.edge("out", "TopMetal1", "top")
    switch = place("xswitch", out.right + 2.6, core_box.top + VSS_BUS[1] + 1.0)
    switch_box = um(switch.box)

    # Find the switch's vdd landing, which the vdd bus must cover, and place the detector over the
    # switch, its rf plate above the switch's b, and the tracks and the bus below it
    vdd_pad = access(die, switch, "vdd", None, "TopMetal1", WIDTH["TopMetal1"], near=(None, switch_box.top))
    vdd_bus = (vdd_pad.bottom, max(vdd_pad.top, vdd_pad.bottom + VDD_BUS))
    tracks = {net: core_box.top + VSS_BUS[1] + 0.7 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    tracks["tsw_on"] = switch_box.top + 0.8
    top_row = max(vdd_bus[1] + 2.0, tracks["tsw_on"] + 4 * TRACK_PITCH, max(tracks.values()) + 4 * TRACK_PITCH)
    detector = place("xdetector", switch_box.left, top_row)
    detector_box = um(detector.box)

    # Place the kit cells in a row right of the detector, and the bias right of the row, past the
    # row's vdd line and the bias's own drops on its left
    row = place_row(die, sources, instances, ROW, detector_box.right + CELL_GAP, top_row)
    placed.update({cell.instance: cell for cell in row})
    row_box = um(row[0].box + row[-1].box)
    row_vdd = row_box.right + 2.0
    bias = place("xbias", row_vdd + 4.0, top_row)
    bias_box = um(bias.box)
    top_edge = max(detector_box.top, bias_box.top, row_box.top) + EDGE
    right_edge = max(bias_box.right + 3.0, core_box.right + LANE_GAP + 3.0) + EDGE
    for name in ("xcore", "xswitch", "xdetector", "xbias"):
        box = um(placed[name].box)
        print(f"hasp_lna_die: {placed[name].name} at ({box.left:.2f}, {box.bottom:.2f}), "
              f"{box.width():.2f} x {box.height():.2f} um")
    print(f"hasp_lna_die: {len(row)} kit cells from ({row_box.left:.2f}, {row_box.bottom:.2f}), "
          f"{row_box.width():.2f} um long")

    floor = {"core": core_box, "switch": switch_box, "detector": detector_box, "row": row_box, "bias": bias_box,
             "top_edge": top_edge, "right_edge": right_edge, "vdd_bus": vdd_bus, "vdd_pad": vdd_pad,
             "tracks": tracks, "row_vdd": row_vdd, "ends": {net: [] for net in tracks},
             "vdd_ends": [vdd_pad.left, vdd_pad.right], "vss_ends": [switch_box.left, switch_box.right]}
    route_core(die, placed, floor)
    route_test_path(die, placed, floor)
    route_row(die, placed, floor)
    route_bias(die, placed, floor)
    route_buses(die, floor)
    return placed, floor


def route_core(die, placed, floor):
    """The core's ports: g, s and vss out of the die's edges, the rest to the lane and the buses."""
    rect, label = die.rect, die.label
    core, core_box, tracks = placed["xcore"], floor["core"], floor["tracks"]

    # Take g out of the left side on TopMetal1
    g = core.edge("g", "TopMetal1", "left")
    rect("g", "TopMetal1", g.left, g.bottom, g.left + 2.0, g.top)
    label("TopMetal1", "g", g.left + 0.5, g.center().y)

    # Take s and vss down to the bottom edge on Metal5
    for port in ("s", "vss"):
        span = core.edge(port, "Metal5", "bottom")
        rect(port, "Metal5", span.left, 0.0, span.right, span.top)
        label("Metal5", port, span.center().x, 0.5)

    # Take ibias and the gain drives down to their tracks, ibias from TopMetal1 onto Metal3
    lane = core_box.right + LANE_GAP
    below = {"ibias": 1.5, "gain_hi": 2.5, "gain_lo": 3.5}
    lanes = {"ibias": lane + 0.5, "gain_hi": lane + 1.5, "gain_lo": lane + 2.5}
    ibias = core.edge("ibias", "TopMetal1", "bottom")
    x = ibias.center().x
    rect("ibias", "TopMetal1", ibias.left, below["ibias"] - 0.95, ibias.right, ibias.top)
    lift(die, "ibias", "TopMetal1", "Metal3", x, below["ibias"])
    starts = {"ibias": x}
    for port in ("gain_hi", "gain_lo"):
        span = core.edge(port, "Metal3", "bottom")
        rect(port, "Metal3", span.left, below[port] - 0.15, span.right, span.top)
        starts[port] = span.center().x

    # Run them right to the lane and up it on Metal4 to their top tracks
    for net, y in below.items():
        x = lanes[net]
        rect(net, "Metal3", starts[net], y - 0.15, x + 0.15, y + 0.15)
        lift(die, net, "Metal3", "Metal4", x, y)
        rect(net, "Metal4", x - 0.15, y, x + 0.15, tracks[net])
        lift(die, net, "Metal4", "Metal3", x, tracks[net])
        floor["ends"][net].append(x)

    # Join the core's vdd up to the vdd bus, and its top vss plate to the vss bus
    core_vdd = core.edge("vdd", "TopMetal1", "top")
    rect("vdd", "TopMetal1", core_vdd.left, core_vdd.bottom, core_vdd.right, floor["vdd_bus"][1])
    floor["vdd_ends"].append(core_vdd.right)
    core_vss = core.edge("vss", "Metal5", "top")
    rect("vss", "Metal5", core_vss.left, core_vss.bottom, core_vss.right, core_box.top + VSS_BUS[1])
    floor["vss_ends"].append(core_vss.right)


def route_test_path(die, placed, floor):
    """rf_out, d, the switch and the detector."""
    rect, stack, label = die.rect, die.stack, die.label
    core, switch, detector = placed["xcore"], placed["xswitch"], placed["xdetector"]
    core_box, switch_box, detector_box = floor["core"], floor["switch"], floor["detector"]
    top_edge, tracks, ends = floor["top_edge"], floor["tracks"], floor["ends"]

    # Take d and rf_out up to the top edge on TopMetal1, beside the detector
    for port, net in (("d", "d"), ("out", "rf_out")):
        span = core.edge(port, "TopMetal1", "top")
        rect(net, "TopMetal1", span.left, span.bottom, span.right, top_edge)
        label("TopMetal1", net, span.center().x, top_edge - 0.5)

    # Join the switch's a to rf_out on Metal4 and lift it under the rf_out line
    out = core.edge("out", "TopMetal1", "top")
    a = switch.edge("a", "Metal4", "left")
    rect("rf_out", "Metal4", out.left, a.bottom, a.right, a.top)
    stack("rf_out", "Metal4", "TopMetal1", out.left, a.center().y - 1.15, out.right, a.center().y + 1.15)

    # Join the switch's b to the detector's rf plate on Metal5
    b = switch.edge("b", "Metal4", "right")
    plate = detector.edge("rf", "Metal5", "bottom")
    column = (b.right + 0.6, b.right + 3.0)
    if column[1] > plate.right:
        raise SystemExit("hasp_lna_die: error: the detector's rf plate does not reach over the switch's b")
    rect("det_rf", "Metal4", b.left, b.bottom, column[1], b.top)
    stack("det_rf", "Metal4", "Metal5", column[0], b.bottom, column[1], b.top)
    rect("det_rf", "Metal5", column[0], b.bottom, column[1], plate.bottom)

    # Take the switch's on up to its track over the switch
    on = switch.edge("on", "Metal4", "top")
    x = on.center().x
    rect("tsw_on", "Metal4", x - 0.15, on.top - 0.3, x + 0.15, tracks["tsw_on"])
    lift(die, "tsw_on", "Metal4", "Metal3", x, tracks["tsw_on"])
    ends["tsw_on"].append(x)

    # Join the switch's vss down to the vss bus; its vdd landing lies under the vdd bus
    foot = switch.edge("vss", "Metal3", "bottom")
    low = core_box.top + VSS_BUS[0]
    rect("vss", "Metal3", foot.left, low, foot.right, foot.top)
    stack("vss", "Metal3", "Metal5", foot.left, low, foot.right, core_box.top + VSS_BUS[1])

    # Take det_p and det_n up from the top plates of their caps to the top edge
    for port in ("det_p", "det_n"):
        strap = access(die, detector, port, "top", "TopMetal1", 2.0, beyond=top_edge - detector_box.top)
        label("TopMetal1", port, strap.center().x, top_edge - 0.5)

    # Drop the detector's idet and en to their tracks, and its vdd to the vdd bus
    for port in ("idet", "en"):
        net = detector.ports[port]
        strap = access(die, detector, port, "bottom", "Metal4", 0.3, beyond=detector_box.bottom - tracks[net],
                       finish="Metal3")
        ends[net].append(strap.center().x)
    bus_middle = sum(floor["vdd_bus"]) / 2
    strap = access(die, detector, "vdd", "bottom", "Metal4", 1.0, beyond=detector_box.bottom - bus_middle,
                   finish="TopMetal1")
    floor["vdd_ends"].append(strap.center().x + 0.95)

    # Drop the detector's vss from its widest plate on the bottom side to the vss bus
    plates = detector.edge("vss", "Metal5", "bottom")
    rect("vss", "Metal5", plates.left, core_box.top + VSS_BUS[0], plates.left + 10.0, plates.bottom)
    floor["vss_ends"].append(plates.left + 10.0)


def route_row(die, placed, floor):
    """The kit cells' rails, gs_on, the outputs down to their tracks and the inputs up to the top edge."""
    rect, label = die.rect, die.label
    row_box, tracks, top_edge = floor["row"], floor["tracks"], floor["top_edge"]

    # Join the rails past both ends, vss down to its bus on the left and vdd up the row's vdd line on
    # the right, which runs from the vdd bus to the top edge
    for rail, y in (("vss", row_box.bottom), ("vdd", row_box.top)):
        rect(rail, "Metal1", row_box.left - 2.5, y - 0.22, row_box.right + 2.5, y + 0.22)
    x = row_box.left - 1.8
    lift(die, "vss", "Metal1", "Metal5", x, row_box.bottom)
    rect("vss", "Metal5", x - 0.63, floor["core"].top + VSS_BUS[0], x + 0.63, row_box.bottom)
    floor["vss_ends"].append(x + 0.63)
    row_vdd = floor["row_vdd"]
    lift(die, "vdd", "Metal1", "TopMetal1", row_vdd, row_box.top)
    rect("vdd", "TopMetal1", row_vdd - 1.5, floor["vdd_bus"][0], row_vdd + 1.5, top_edge)
    label("TopMetal1", "vdd", row_vdd, top_edge - 20.0)
    floor["vdd_ends"].append(row_vdd + 1.5)

    # Join gs_on over the row on Metal3
    gs_on = [pin_stack(die, placed[name], port, "Metal3", 2.6) for name, port in GS_ON]
    y = row_box.bottom + 3.25
    for x, pin_y in gs_on:
        rect("gs_on", "Metal3", x - 0.15, pin_y, x + 0.15, y + 0.15)
    rect("gs_on", "Metal3", min(x for x, _ in gs_on) - 0.15, y - 0.15, max(x for x, _ in gs_on) + 0.15, y + 0.15)

    # Drop the outputs to their tracks on Metal4, and take the inputs up to the top edge
    for name, port, net in ROW_OUTPUTS:
        x, pin_y = pin_stack(die, placed[name], port, "Metal4", 2.3)
        rect(net, "Metal4", x - 0.15, tracks[net], x + 0.15, pin_y)
        lift(die, net, "Metal4", "Metal3", x, tracks[net])
        floor["ends"][net].append(x)
    for index, name in enumerate(ROW_INPUTS):
        net = placed[name].ports["A"]
        x, pin_y = pin_stack(die, placed[name], "A", "Metal4", 2.1)
        rect(net, "Metal4", x - 0.15, pin_y, x + 0.15, top_edge)
        label("Metal4", net, x, top_edge - 0.5 - 4.0 * index)


def nearest_edge(placed, port, side, layer):
    """The metal of a port that meets a side of its cell nearest to layer in the stack, and its span."""
    found = placed.edges(port, side)
    if not found:
        raise SystemExit(f"hasp_lna_die: error: {placed.name} {port} reaches none of its {side} side")
    return min(found, key=lambda pair: abs(METALS.index(pair[0]) - METALS.index(layer)))


def side_exit(die, placed, port, side, to, layer, width=0.3):
    """Leave a cell where a port's metal meets its side, on that metal, out to the coordinate to, and
    lift the far end to layer; returns the far end."""
    metal, span = nearest_edge(placed, port, side, layer)
    net = placed.ports[port]
    half = width / 2
    if side in ("left", "right"):
        end = db.DPoint(to, span.center().y)
        die.rect(net, metal, min(to, span.left) - half, end.y - half, max(to, span.right) + half, end.y + half)
    else:
        end = db.DPoint(span.center().x, to)
        die.rect(net, metal, end.x - half, min(to, span.bottom) - half, end.x + half, max(to, span.top) + half)
    if metal != layer:
        lift(die, net, metal, layer, end.x, end.y)
    return end


def route_bias(die, placed, floor):
    """The bias: ibias and idet from its left side, en and bias_ok from its right, vss and vdd."""
    bias, bias_box, tracks = placed["xbias"], floor["bias"], floor["tracks"]

    # Take ibias and idet left into the gap and down to their tracks, the higher one the outer
    ports = sorted(("ibias", "idet"), key=lambda port: nearest_edge(bias, port, "left", "Metal4")[1].center().y)
    for index, port in enumerate(ports):
        net = bias.ports[port]
        end = side_exit(die, bias, port, "left", bias_box.left - 1.0 - 1.2 * index, "Metal4")
        die.rect(net, "Metal4", end.x - 0.15, tracks[net], end.x + 0.15, end.y + 0.15)
        lift(die, net, "Metal4", "Metal3", end.x, tracks[net])
        floor["ends"][net].append(end.x)

    # Take en right and down to its track, and bias_ok out to the right edge
    end = side_exit(die, bias, "en", "right", bias_box.right + 1.5, "Metal4")
    die.rect("en_core", "Metal4", end.x - 0.15, tracks["en_core"], end.x + 0.15, end.y + 0.15)
    lift(die, "en_core", "Metal4", "Metal3", end.x, tracks["en_core"])
    floor["ends"]["en_core"].append(end.x)
    end = side_exit(die, bias, "bias_ok", "right", floor["right_edge"], "Metal4")
    die.label("Metal4", "bias_ok", floor["right_edge"] - 0.5, end.y, right=True)

    # Drop vss from the bias's foot to the vss bus, and join its vdd head to the row's vdd line
    middle = floor["core"].top + sum(VSS_BUS) / 2
    strap = access(die, bias, "vss", "bottom", "Metal4", 1.0, beyond=bias_box.bottom - middle, finish="Metal5")
    floor["vss_ends"].append(strap.center().x + 0.63)
    metal, span = nearest_edge(bias, "vdd", "top", "Metal4")
    x, y = span.left + 0.5, span.center().y
    if metal != "Metal4":
        lift(die, "vdd", metal, "Metal4", x, y)
    die.rect("vdd", "Metal4", floor["row_vdd"], y - 0.5, x + 0.5, y + 0.5)
    lift(die, "vdd", "Metal4", "TopMetal1", floor["row_vdd"], y)


def route_buses(die, floor):
    """The top channel's tracks between their ends, and its vdd and vss buses."""
    for net, xs in floor["ends"].items():
        if len(xs) < 2:
            raise SystemExit(f"hasp_lna_die: error: {net} has {len(xs)} end on its track")
        y = floor["tracks"][net]
        die.rect(net, "Metal3", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
    vdd_bus, core_top = floor["vdd_bus"], floor["core"].top
    die.rect("vdd", "TopMetal1", min(floor["vdd_ends"]), vdd_bus[0], max(floor["vdd_ends"]), vdd_bus[1])
    die.rect("vss", "Metal5", min(floor["vss_ends"]), core_top + VSS_BUS[0], max(floor["vss_ends"]),
             core_top + VSS_BUS[1])

# Checks

def check_spaces(die):
    """Every strap the die draws keeps the least space from every other net, cells' shapes included."""
    faults = 0
    for net, layers in die.drawn.items():
        for layer, boxes in layers.items():
            if layer not in die.occupied:
                continue
            mine = db.Region(boxes).merged()
            others = db.Region()
            for other, region in die.occupied[layer].items():
                if other != net:
                    others += region
            space = int(round(SPACE[layer] / die.dbu))
            touching = mine.interacting(others)
            close = mine.separation_check(others, space, False, db.Metrics.Projection)
            for polygon in touching.each():
                faults += 1
                print(f"hasp_lna_die: error: {net} on {layer} at {um(polygon.bbox())} touches another net")
            for pair in close.each():
                if pair.distance() > 0:
                    faults += 1
                    print(f"hasp_lna_die: error: {net} on {layer} comes {pair.distance() * die.dbu:.3f} um from "
                          f"another net near {um(pair.bbox())}, rule {SPACE[layer]} um")
    return faults


def inner_point(region):
    """A point inside the first piece of a region."""
    polygon = next(region.each())
    box = next(iter(polygon.decompose_trapezoids())).bbox()
    return box.center()


def check_nets(die, placed, ports):
    """Extract the die's metal and check that it joins exactly what the die level joins."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(die.layout, die.top, []))
    layers = {name: l2n.make_layer(die.layout.layer(*LAYERS[name]), name) for name in METALS + [v[0] for v in VIAS]}
    for name in METALS:
        l2n.connect(layers[name])
    for index, via in enumerate(VIAS):
        l2n.connect(layers[METALS[index]], layers[via[0]])
        l2n.connect(layers[via[0]], layers[METALS[index + 1]])
    l2n.extract_netlist()

    # Probe every cell port and every label of the die's own ports
    probes = []
    for cell in placed.values():
        for port, net in cell.ports.items():
            for layer, region in cell.nets[net].items():
                probes.append((net, f"{cell.instance}.{port}", layer, inner_point(region)))
                break
    labelled = set()
    for name in METALS:
        for shape in die.top.shapes(die.layout.layer(LAYERS[name][0], LABEL)).each():
            probes.append((shape.text_string, f"label {shape.text_string}", name,
                           db.Point(shape.text.x, shape.text.y)))
            labelled.add(shape.text_string)

    faults = 0
    for port in ports:
        if port not in labelled:
            faults += 1
            print(f"hasp_lna_die: error: the die level's port {port} has no label")
    found = {}
    for net, where, layer, point in probes:
        extracted = l2n.probe_net(layers[layer], point)
        if extracted is None:
            faults += 1
            print(f"hasp_lna_die: error: {where} ({net}) finds no metal at {point}")
            continue
        found.setdefault(net, set()).add(extracted.cluster_id)
    owners = {}
    for net, clusters in sorted(found.items()):
        if len(clusters) > 1:
            faults += 1
            print(f"hasp_lna_die: error: {net} is drawn in {len(clusters)} pieces")
        for cluster in clusters:
            if cluster in owners:
                faults += 1
                print(f"hasp_lna_die: error: {net} and {owners[cluster]} are joined")
            owners[cluster] = net
    print(f"hasp_lna_die: metal joins {len(found)} nets as the die level does" if not faults else
          f"hasp_lna_die: metal differs from the die level in {faults} places")
    return faults



# Margins

def latchup_margin(die):
    """Farthest N+ point outside a well from a substrate tie, on a grid over every N+ piece."""
    well, psd, activ = die.region("NWell"), die.region("pSD"), die.region("Activ")
    reach, where = common.tie_reach(die, (activ - psd) - well, (activ & psd) - well, step=0.1)
    limit = common.TIE_REACH
    print(f"hasp_lna_die: LU.b, farthest N+ point from a substrate tie is {reach:.2f} um at "
          f"({where[0]:.2f}, {where[1]:.2f}), rule {limit:.0f} um, margin {limit - reach:.2f} um")
    return limit - reach


def wide_margins(die):
    """Least space beside each wide line, per layer, against the rule it was drawn to."""
    worst = math.inf
    for layer, wider, run, space, lines, least in common.wide_spaces(die, common.wide_rules(METALS)):
        if not lines:
            print(f"hasp_lna_die: {layer}, no line wider than {wider:g} um")
        elif least is None:
            print(f"hasp_lna_die: {layer}, nothing within {common.WIDE_REACH:g} um of a line wider than {wider:g} um "
                  f"over a run above {run:g} um, rule {space:g} um")
        else:
            worst = min(worst, least - space)
            print(f"hasp_lna_die: {layer}, least space beside a line wider than {wider:g} um over a run above "
                  f"{run:g} um is {least:.3f} um, rule {space:g} um, margin {least - space:.3f} um")
    return worst


def main():
    parser = argparse.ArgumentParser(description="Place the drawn cells and the kit's buffers into the die level")
    parser.add_argument("gds")
    parser.add_argument("--png")
    parser.add_argument("--cells", default=os.path.join(ROOT, "build/gds"), help="folder of the drawn cells")
    args = parser.parse_args()

    print("hasp_lna_die: reading the die level, the drawn cells and the kit's cells")
    ports, instances = die_netlist()
    sources = {name: Source(os.path.join(args.cells, f"{name}.gds"), name) for name in LEAVES}
    for cell in sorted({cell for cell, _ in instances.values() if cell.startswith("sg13g2_")}):
        sources[cell] = Source(STDCELL_GDS, cell)

    die = Die()
    placed, floor = assemble(die, sources, instances)

    print("hasp_lna_die: checking the straps and the nets")
    faults = check_spaces(die) + check_nets(die, placed, ports)

    box = die.top.dbbox()
    area = box.width() * box.height()
    print(f"hasp_lna_die: die level {box.width():.2f} x {box.height():.2f} um, area {area:.0f} um2 "
          f"({area / 1e6:.4f} mm2), target at most {AREA_TARGET_UM2:.0f} um2, margin {AREA_TARGET_UM2 - area:.0f} um2")
    print("hasp_lna_die: measuring the drawn shapes")
    latch = latchup_margin(die)
    wide = wide_margins(die)

    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    die.layout.write(args.gds)
    print(f"hasp_lna_die: wrote {args.gds}")
    if args.png:
        common.write_png(die, args.png, STYLES, labels=METALS, text_size=4, text_colour="#000000")
        print(f"hasp_lna_die: wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")
    if faults:
        print(f"hasp_lna_die: error: {faults} faults in the straps or the nets", file=sys.stderr)
        return 1
    if latch < 0 or wide < 0 or area > AREA_TARGET_UM2:
        print("hasp_lna_die: error: a measured margin is negative", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
