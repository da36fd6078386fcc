# Layout scripts' drawing, margins and pictures
import math
import struct
import zlib

import numpy

import klayout.db as db

LABEL = 25
TIE_REACH = 20.0
WIDE_REACH = 20.0

# Wide-line spaces: layer, wider than, run above, space
WIDE_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
WIDE_RULES += [(metal, 0.39, 1.0, 0.24) for metal in WIDE_METALS]
WIDE_RULES += [(metal, 10.0, 10.0, 0.6) for metal in WIDE_METALS]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


def snap(value, grid=0.005):
    return round(value / grid) * grid


def wide_rules(layers):
    """The wide-line rules of the listed layers, in the table's order."""
    return [rule for rule in WIDE_RULES if rule[0] in layers]


class Drawing:
    """A top cell drawn from boxes and the kit's PCells, on layers named as in the table given."""

    def __init__(self, name, layers):
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*spec) for layer, spec in layers.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)
        return box

    def label(self, layer, text, point):
        index = self.layout.layer(self.layers[layer][0], LABEL)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(point))))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"{self.top.name}: error: PCell {name} {params} was not made")
        return cell

    def place(self, name, params, x, y, rotation=0):
        cell = self.pcell(name, params)
        trans = db.DTrans(rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def boxes(self, placed, layer):
        """The merged shapes of a placed cell on one layer, as boxes in um, left to right."""
        cell, trans = placed
        region = db.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        found = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index[layer])).merged()


def tie_reach(drawing, devices, ties, step):
    """The device point farthest from a tie, on a grid over every device piece, as distance and point in um."""
    dbu = drawing.layout.dbu

    def boxes(region):
        return numpy.array([[box.left, box.bottom, box.right, box.top] for polygon in region.each()
                            for box in (piece.bbox().to_dtype(dbu) for piece in polygon.decompose_trapezoids())])

    pieces, taps = boxes(devices), boxes(ties)
    if not len(pieces) or not len(taps):
        raise SystemExit(f"{drawing.top.name}: error: no device area or no tie to measure")
    worst, where = -1.0, None
    for left, bottom, right, top in pieces:
        # Keep the ties that can be nearest to this piece
        gap_x = numpy.maximum(numpy.maximum(taps[:, 0] - right, left - taps[:, 2]), 0.0)
        gap_y = numpy.maximum(numpy.maximum(taps[:, 1] - top, bottom - taps[:, 3]), 0.0)
        reach = numpy.hypot(gap_x, gap_y)
        near = taps[reach <= reach.min() + math.hypot(right - left, top - bottom)]

        # Measure every grid point to its nearest tie
        xs = numpy.append(numpy.arange(left, right, step), right)
        ys = numpy.append(numpy.arange(bottom, top, step), top)
        grid = numpy.stack(numpy.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
        gap = numpy.maximum(numpy.maximum(near[None, :, :2] - grid[:, None], grid[:, None] - near[None, :, 2:]), 0.0)
        distance = numpy.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
        if distance.max() > worst:
            worst, where = float(distance.max()), grid[int(distance.argmax())]

    # Add half a grid diagonal, so the figure bounds the true distance from above
    return worst + step / 2 ** 0.5, where


def wide_spaces(drawing, rules, reach=WIDE_REACH):
    """The least space beside the wide lines of each rule, as (layer, wider than, run above, space, lines,
    least space in um or None where nothing lies within reach), lines counting the shapes with a wide part."""
    dbu = drawing.layout.dbu
    results = []
    for layer, width, run, rule in rules:
        metal = drawing.region(layer)
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half) & metal
        lines = metal.interacting(wide).count()
        least = None

        # Check unshielded, because every edge of the wide part lies on an edge of the layer itself
        if lines:
            pairs = metal.separation_check(wide, int(round(reach / dbu)), metrics=db.Metrics.Projection,
                                           min_projection=int(round(run / dbu)) + 1, shielded=False)
            spaces = [pair.distance() for pair in pairs.each() if pair.distance() > 0]
            least = min(spaces) * dbu if spaces else None
        results.append((layer, width, run, rule, lines, least))
    return results


def write_png(drawing, path, styles, labels=(), top_only=(), width=1000, height=None, pad=40, text_size=1.0,
              text_colour=None, hollow_width=1, defaults=False, stamp=True):
    """Picture a drawing's top cell, styles listing (layer, colour, dither pattern) with the lower layers first.

    The labels of the metals in labels are drawn in black, and they and the styled layers in top_only are
    taken from the top cell alone. Hollow styles (pattern 1) get a frame of hollow_width pixels. Without
    height, the picture takes the cell's proportions plus pad rows. With defaults, the layers that KLayout
    lists by itself are kept under the styles."""
    import klayout.lay as lay

    view = lay.LayoutView()
    config = {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "true",
              "default-text-size": f"{text_size:g}", "apply-text-trans": "true"}
    if text_colour:
        config["text-color"] = text_colour
    for key, value in config.items():
        view.set_config(key, value)
    index = view.show_layout(drawing.layout, False)
    view.active_cellview().cell = drawing.top
    if not defaults:
        view.clear_layers()

    # Fill the styled layers, and outline the hollow ones
    for name, colour, pattern in styles:
        props = lay.LayerPropertiesNode()
        props.source = "{}/{}@{}".format(*drawing.layers[name], index + 1)
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        if pattern == 1:
            props.width = hollow_width
        if name in top_only:
            props.set_upper_hier_level(1, False)
            props.set_lower_hier_level(0, False)
        view.insert_layer(view.end_layers(), props)

    # Show the top cell's labels in black
    for name in labels:
        props = lay.LayerPropertiesNode()
        props.source = f"{drawing.layers[name][0]}/{LABEL}@{index + 1}"
        props.frame_color = 0x000000
        props.set_upper_hier_level(1, False)
        props.set_lower_hier_level(0, False)
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = drawing.top.dbbox()
    view.save_image(path, width, height or int(width * box.height() / box.width()) + pad)

    # Name the generator in a text chunk after the PNG header
    if stamp:
        with open(path, "rb") as handle:
            data = handle.read()
        text = f"Software\0generated by layout/{drawing.top.name}.py (make layout-png)".encode()
        crc = zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF
        chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", crc)
        with open(path, "wb") as handle:
            handle.write(data[:33] + chunk + data[33:])
