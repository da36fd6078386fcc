# lna_core layout

import argparse
import math
import os
import sys

# Load the kit's PCells
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

import common  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# Via between METALS[i] and METALS[i + 1]: name, size, space, enclosure kept inside the shared box
VIAS = [("Via1", 0.19, 0.29, 0.05), ("Via2", 0.19, 0.29, 0.05), ("Via3", 0.19, 0.29, 0.05),
        ("Via4", 0.19, 0.29, 0.05), ("TopVia1", 0.42, 0.42, 0.42), ("TopVia2", 0.9, 1.06, 0.5)]

# Picture, the lower layers solid and the cap layers open, so the transistors show through the plates
STYLES = [("Metal5", 0x8c564b, 1), ("MIM", 0xf4b6d2, 3), ("TopMetal1", 0xff7f0e, 8),
          ("Activ", 0x2ca02c, 0), ("GatPoly", 0xd62728, 0), ("Metal1", 0x1f77b4, 5),
          ("Metal2", 0x9467bd, 5), ("Metal3", 0x17becf, 4), ("Metal4", 0xbcbd22, 8)]

# Device sizes from the schematic
CIN_UM, CDEC_UM, CEXT_UM = 57.28, 57.5, 15.0
CCASC_UM, CB_UM, CTAP1_UM, CTAP2_UM = 36.0, 36.0, 22.0, 25.0
CHI_UM, CLO_UM, CSTEER_UM = 36.0, 36.0, 57.5
MIM_MARGIN = 0.6          # Metal5 around a MIM, as the PCell draws it
MIM_PLATE_INSET = 0.29    # TopMetal1 plate inside a MIM, as the PCell draws it

# M1 and the cascode as the schematic's instances, all of 5 um fingers
FINGER_UM = 5.0
M1_INSTANCES, M1_FINGERS = 8, 4
M2A_INSTANCES, M2A_FINGERS = 4, 2     # rfnmos, always on
M2B_INSTANCES, M2B_FINGERS = 3, 8     # nmos, on in high gain
M2C_INSTANCES, M2C_FINGERS = 6, 4     # nmos, on in low gain

# rfnmos PCell geometry for 5 um fingers at L 0.13 um, in cell coordinates
STRIP_Y0, STRIP_PITCH, STRIP_H = 1.3, 0.52, 0.2    # Metal2 of source/drain strip k
STRIP_X = (1.19, 6.09)
GATE_BAR_LEFT, GATE_BAR_RIGHT = (0.71, 1.01), (6.27, 6.57)
GATE_BAR_INSET = 0.71                              # gate bar ends inside the cell's top and bottom
GUARD_BAR_RIGHT = (6.93, 7.25)
GUARD_ROW = (0.03, 0.35)
CELL_H1, ROW_OVERLAP = 3.32, 0.38
BUS_LEFT, BUS_RIGHT = (1.19, 3.44), (3.84, 6.09)   # Metal3 buses over the two halves of the fingers
RB_TOP_TO_MB = 17.7                                # Rb's origin below Mb, so its top head lands on ibias

# nmos PCell turned a quarter so that its fingers run along x over the same span as the rfnmos
NMOS_TURN_X = 6.14                                 # origin of the turned cell, the right end of its Activ
NMOS_STRIP_Y0, NMOS_PITCH = 0.15, 0.51             # centre of source/drain strip k, and the finger pitch
NMOS_GATE_Y0, NMOS_GATE_H = 0.34, 0.13             # first poly stripe
NMOS_GAP = 0.4                                     # between the Activ of stacked instances
NMOS_BAR = (6.30, 6.62)                            # poly bar on the right poly ends; mirrored for the left
NMOS_BAR_CONT, NMOS_BAR_METAL1 = (6.38, 6.54), (6.33, 6.59)
NMOS_MIRROR = 7.28                                 # x + mirrored x, so a left gate bar sits like a right one


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = LAYERS
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, x, y))

    def place(self, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        trans = pya.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def vias(self, name, size, space, margin, x1, y1, x2, y2):
        pitch = size + space
        columns = int(math.floor((x2 - x1 - 2 * margin - size) / pitch + 1e-6)) + 1
        rows = int(math.floor((y2 - y1 - 2 * margin - size) / pitch + 1e-6)) + 1
        if columns < 1 or rows < 1:
            raise SystemExit(f"no room for {name} in ({x1:.3f},{y1:.3f};{x2:.3f},{y2:.3f})")
        left = common.snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        bottom = common.snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(name, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.vias(*VIAS[level], x1, y1, x2, y2)

    def region(self, layer):
        found = pya.Region(self.top.begin_shapes_rec(self.index[layer]))
        found.merge()
        return found


def mim(drawing, size, x, y):
    """A cap_cmim whose MIM starts at (x, y); returns its MIM box."""
    drawing.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    return pya.DBox(x, y, x + size, y + size)


def plate(box):
    return box.enlarged(-MIM_PLATE_INSET, -MIM_PLATE_INSET)


def bottom(box):
    return box.enlarged(MIM_MARGIN, MIM_MARGIN)


def strip_y(k):
    return STRIP_Y0 + k * STRIP_PITCH


def cell_height(fingers):
    return CELL_H1 + (fingers - 1) * STRIP_PITCH


def stacked(y, count, fingers):
    """Origins of count rfnmos cells stacked from y, each sharing its guard row with the next"""
    return [y + i * (cell_height(fingers) - ROW_OVERLAP) for i in range(count)]


def stack_top(origins, fingers):
    return origins[-1] + cell_height(fingers)


def finger_vias(drawing, x0, y0, strips, half):
    """Via2 from the Metal2 of each listed strip up to the Metal3 bus over one half of the fingers."""
    left, right = half
    for k in strips:
        y = y0 + strip_y(k) + 0.005
        x = x0 + left + 0.05
        while x + 0.19 <= x0 + right - 0.05 + 1e-6:
            drawing.rect("Via2", x, y, x + 0.19, y + 0.19)
            x += 0.48


def tie_to_guard(drawing, x0, y0, strips, gate_too):
    """Tie Metal2 strips (and the gate ring) of a one-finger rfnmos to its right guard bar, which is vss."""
    for k in strips:
        y = y0 + strip_y(k)
        drawing.rect("Metal2", x0 + STRIP_X[1] - 0.1, y, x0 + GUARD_BAR_RIGHT[1] - 0.015, y + STRIP_H)
        drawing.rect("Via1", x0 + GUARD_BAR_RIGHT[0] + 0.065, y + 0.005, x0 + GUARD_BAR_RIGHT[1] - 0.065, y + 0.195)
        if gate_too:
            drawing.rect("Via1", x0 + GATE_BAR_RIGHT[0] + 0.06, y + 0.005, x0 + GATE_BAR_RIGHT[1] - 0.05, y + 0.195)
            gate_too = False


def gate_bar_vias(drawing, x0, y_low, y_high, side):
    """A column of Via1 on a gate bar, kept to the outer edge so that the Metal2 over it clears the strips."""
    x = x0 + (GATE_BAR_LEFT[0] + 0.01 if side == "left" else GATE_BAR_RIGHT[1] - 0.2)
    y = y_low + 0.05
    while y + 0.19 <= y_high - 0.05 + 1e-6:
        drawing.rect("Via1", x, y, x + 0.19, y + 0.19)
        y += 0.41


def nmos_height(fingers):
    return NMOS_PITCH * fingers + 0.3


def nmos_strip_y(k):
    return NMOS_STRIP_Y0 + k * NMOS_PITCH


def nmos_stack(y, count, fingers):
    """Origins of count nmos cells stacked from y."""
    return [y + i * (nmos_height(fingers) + NMOS_GAP) for i in range(count)]


def plain_nmos(drawing, x0, y0, fingers, gate_side):
    """A turned nmos PCell with Metal2 over each source/drain strip and its gate stripes joined on one side.

    The PCell leaves its poly stripes apart and its strips 0.16 um wide, too narrow for Via1, so each strip is
    widened along its length, and a poly bar with contacts joins the stripes at one end.
    """
    rect = drawing.rect
    drawing.place("nmos", {"w": f"{fingers * FINGER_UM:g}u", "l": "0.13u", "ng": str(fingers)},
                  x0 + NMOS_TURN_X, y0, 90)
    left, right = STRIP_X
    for k in range(fingers + 1):
        centre = y0 + nmos_strip_y(k)
        rect("Metal1", x0 + left, centre - 0.105, x0 + right, centre + 0.105)
        rect("Metal2", x0 + left, centre - 0.1, x0 + right, centre + 0.1)
        x = x0 + left + 0.05
        while x + 0.19 <= x0 + right - 0.05 + 1e-6:
            rect("Via1", x, centre - 0.095, x + 0.19, centre + 0.095)
            x += 0.48

    def side(a, b):
        if gate_side == "right":
            return x0 + a, x0 + b
        return x0 + NMOS_MIRROR - b, x0 + NMOS_MIRROR - a

    low = y0 + NMOS_GATE_Y0
    high = y0 + NMOS_GATE_Y0 + (fingers - 1) * NMOS_PITCH + NMOS_GATE_H
    bar = side(*NMOS_BAR)
    rect("GatPoly", bar[0], low, bar[1], high)
    bar_left, bar_right = side(*NMOS_BAR_METAL1)
    rect("Metal1", bar_left, low, bar_right, high)
    cont_left, _ = side(*NMOS_BAR_CONT)
    y = low + 0.07
    while y + 0.16 <= high - 0.07 + 1e-6:
        rect("Cont", cont_left, y, cont_left + 0.16, y + 0.16)
        y += 0.34
    y = low + 0.05
    while y + 0.19 <= high - 0.05 + 1e-6:
        rect("Via1", bar_left + 0.035, y, bar_left + 0.225, y + 0.19)
        y += 0.41
    return low, high


def plain_finger_vias(drawing, x0, y0, strips, half):
    """Via2 from the Metal2 over each listed strip of a turned nmos up to the Metal3 bus over one half."""
    left, right = half
    for k in strips:
        centre = y0 + nmos_strip_y(k)
        x = x0 + left + 0.05
        while x + 0.19 <= x0 + right - 0.05 + 1e-6:
            drawing.rect("Via2", x, centre - 0.095, x + 0.19, centre + 0.095)
            x += 0.48


def build(drawing):
    rect, stack, label = drawing.rect, drawing.stack, drawing.label
    edge = 1.2
    plate_top = edge + 2 * (CDEC_UM + 2 * MIM_MARGIN)
    height = plate_top + edge

    # Place the DC block Cin1 and Cin2, their bottom plates joined into the gate plate
    cin1 = mim(drawing, CIN_UM, edge + MIM_MARGIN, edge + MIM_MARGIN)
    cin2 = mim(drawing, CIN_UM, cin1.left, cin1.top + 2 * MIM_MARGIN)
    rect("TopMetal1", plate(cin1).left + 8.0, plate(cin1).top - 1.0, plate(cin1).right - 8.0, plate(cin2).bottom + 1.0)
    rect("TopMetal1", 0.0, cin1.center().y - 10.0, plate(cin1).left + 6.0, cin1.center().y + 10.0)
    label("TopMetal1", "g", 1.0, cin1.center().y)
    print(f"lna_core: Cin1 and Cin2 at x {cin1.left:.2f}")

    # Work out the transistor stack: dummy, M1, Mb, dummy, M2a and M2b, the rfnmos sharing their guard rows
    gate_left = bottom(cin1).right
    gate_right = gate_left + 3.4
    cell_x = gate_right + 0.4
    cext_x = gate_right + 0.9 + MIM_MARGIN
    cext = pya.DBox(cext_x, edge + MIM_MARGIN, cext_x + CEXT_UM, edge + MIM_MARGIN + CEXT_UM)
    y_dummy0 = bottom(cext).top + 0.34
    m1 = stacked(y_dummy0 + CELL_H1 - ROW_OVERLAP, M1_INSTANCES, M1_FINGERS)
    y_m1, m1_top = m1[0], stack_top(m1, M1_FINGERS)
    y_mb = m1_top - ROW_OVERLAP
    y_dummy1 = y_mb + CELL_H1 - ROW_OVERLAP
    m2a = stacked(y_dummy1 + CELL_H1 - ROW_OVERLAP, M2A_INSTANCES, M2A_FINGERS)
    y_m2a, m2a_top = m2a[0], stack_top(m2a, M2A_FINGERS)
    m2b = nmos_stack(m2a_top + 0.5, M2B_INSTANCES, M2B_FINGERS)
    m2b_top = m2b[-1] + nmos_height(M2B_FINGERS)
    bar_low, bar_high = y_m1 + GATE_BAR_INSET, m1_top - GATE_BAR_INSET

    # Work out M2c's column beside M1, on M1's middle
    side_x = cell_x + 7.6
    m2c_height = M2C_INSTANCES * nmos_height(M2C_FINGERS) + (M2C_INSTANCES - 1) * NMOS_GAP
    m2c = nmos_stack(common.snap((y_m1 + m1_top - m2c_height) / 2), M2C_INSTANCES, M2C_FINGERS)
    m2c_top = m2c[-1] + nmos_height(M2C_FINGERS)

    # Extend the gate plate into a strip beside M1
    rect("Metal5", gate_left, edge, gate_right, bar_high + 0.3)
    label("Metal5", "gate", gate_left + 1.0, 10.0)

    # Place Cext below the transistors, top plate on gate, bottom plate on s
    mim(drawing, CEXT_UM, cext.left, cext.bottom)
    rect("TopMetal1", gate_left + 1.2, cext.bottom + 1.2, plate(cext).left + 1.5, cext.top - 1.06)
    stack("Metal5", "TopMetal1", gate_left + 1.2, cext.bottom + 1.2, gate_right - 0.1, cext.top - 1.06)
    rect("Metal5", cext.center().x - 5.0, 0.0, cext.center().x + 5.0, edge)
    label("Metal5", "s", cext.center().x, 0.6)

    # Place the transistors, M1's and M2a's instances stacked on shared guard rows
    def fingers(count):
        return {"w": f"{count * FINGER_UM:g}u", "l": "0.13u", "ng": str(count)}

    placed = [(fingers(1), y_dummy0)] + [(fingers(M1_FINGERS), y) for y in m1] + \
        [(fingers(1), y_mb), (fingers(1), y_dummy1)] + [(fingers(M2A_FINGERS), y) for y in m2a]
    for params, y in placed:
        drawing.place("rfnmos", params, cell_x, y)
    m2b_gate = [plain_nmos(drawing, cell_x, y, M2B_FINGERS, "right") for y in m2b]
    m2c_gate = [plain_nmos(drawing, side_x, y, M2C_FINGERS, "left") for y in m2c]
    print(f"lna_core: M1 as {M1_INSTANCES} x {M1_FINGERS} fingers, M2a as {M2A_INSTANCES} x {M2A_FINGERS} and "
          f"M2b as {M2B_INSTANCES} x {M2B_FINGERS}, from y {y_dummy0:.2f} to {m2b_top:.2f} at x {cell_x:.2f}")
    print(f"lna_core: M2c as {M2C_INSTANCES} x {M2C_FINGERS} fingers, from y {m2c[0]:.2f} to {m2c_top:.2f} "
          f"at x {side_x:.2f}")

    # Tie the dummies and the source of Mb to vss
    tie_to_guard(drawing, cell_x, y_dummy0, (0, 1), True)
    tie_to_guard(drawing, cell_x, y_dummy1, (0, 1), True)
    tie_to_guard(drawing, cell_x, y_mb, (0,), False)

    # Join the guard rows to the ring
    rect("Metal1", cell_x + GUARD_ROW[0], 0.43, cell_x + 1.5, y_dummy0 + GUARD_ROW[1])

    # Collect source, mid and drain on Metal3 buses, each instance's outer strips on its source
    for y in m1:
        finger_vias(drawing, cell_x, y, range(0, M1_FINGERS + 1, 2), BUS_LEFT)
        finger_vias(drawing, cell_x, y, range(1, M1_FINGERS + 1, 2), BUS_RIGHT)
    for y in m2a:
        finger_vias(drawing, cell_x, y, range(0, M2A_FINGERS + 1, 2), BUS_RIGHT)
        finger_vias(drawing, cell_x, y, range(1, M2A_FINGERS + 1, 2), BUS_LEFT)
    for y in m2b:
        plain_finger_vias(drawing, cell_x, y, range(0, M2B_FINGERS + 1, 2), BUS_RIGHT)
        plain_finger_vias(drawing, cell_x, y, range(1, M2B_FINGERS + 1, 2), BUS_LEFT)
    s_bus = (cell_x + BUS_LEFT[0], cell_x + BUS_LEFT[1])
    mid_bus = (cell_x + BUS_RIGHT[0], cell_x + BUS_RIGHT[1])
    s_bottom = y_dummy0 + 0.2
    rect("Metal3", s_bus[0], s_bottom, s_bus[1], m1[-1] + strip_y(M1_FINGERS) + 0.25)
    rect("Metal3", mid_bus[0], y_m1 + strip_y(1) - 0.05, mid_bus[1], m2b[-1] + nmos_strip_y(M2B_FINGERS) + 0.25)
    label("Metal3", "mid", mid_bus[0] + 1.0, y_mb + 1.6)

    # Join M2c's sources to mid over a wide Metal3 and Metal4 sheet, its drains to a steer bus on the far half
    for y in m2c:
        plain_finger_vias(drawing, side_x, y, range(0, M2C_FINGERS + 1, 2), BUS_LEFT)
        plain_finger_vias(drawing, side_x, y, range(1, M2C_FINGERS + 1, 2), BUS_RIGHT)
    sheet = (m2c[0] - 0.1, m2c_top + 0.1)
    stack("Metal3", "Metal4", mid_bus[0], sheet[0], side_x + BUS_LEFT[1], sheet[1])
    steer_bus = (side_x + BUS_RIGHT[0], side_x + BUS_RIGHT[1])
    stack("Metal3", "TopMetal1", steer_bus[0], sheet[0], steer_bus[1], sheet[1])
    label("Metal3", "steer", steer_bus[0] + 1.0, (sheet[0] + sheet[1]) / 2)

    # Take s down to the bottom plate of Cext
    rect("Metal5", s_bus[0] - 0.2, bottom(cext).top - 0.1, s_bus[1] + 0.2, y_m1 + 1.0)
    stack("Metal3", "Metal5", s_bus[0], s_bottom, s_bus[1], y_m1 + 0.95)

    # Take the gates of M1's instances left to the gate strip on one Metal2 strap
    for y in m1:
        gate_bar_vias(drawing, cell_x, y + GATE_BAR_INSET, y + cell_height(M1_FINGERS) - GATE_BAR_INSET, "left")
    rect("Metal2", gate_left + 0.2, bar_low, cell_x + 0.915, bar_high)
    stack("Metal2", "Metal5", gate_left + 0.2, bar_low, gate_right - 0.3, bar_high)

    # Place Rb from the mirror down onto the gate strap, beside the M1 gate bars
    rb_x, rb_y = gate_left + 1.32, y_mb - RB_TOP_TO_MB
    drawing.place("rppd", {"w": "0.5u", "l": "19u", "b": "0"}, rb_x, rb_y)
    rect("Via1", rb_x + 0.155, rb_y - 0.375, rb_x + 0.345, rb_y - 0.185)
    ibias_low, ibias_high = y_mb + 0.9, y_mb + STRIP_Y0 + STRIP_PITCH + STRIP_H
    rect("Via1", rb_x + 0.155, rb_y + 19.185, rb_x + 0.345, rb_y + 19.375)
    rect("Metal2", rb_x - 0.1, ibias_low, cell_x + 0.915, ibias_high)

    # Tie the Mb gate to its drain
    gate_bar_vias(drawing, cell_x, y_mb + 1.55, y_mb + 2.05, "left")
    rect("Metal2", cell_x + 0.72, y_mb + strip_y(1), cell_x + STRIP_X[0] + 0.2, y_mb + strip_y(1) + STRIP_H)

    # Place Csteer beside M2c and take the steer bus onto its top plate
    csteer = mim(drawing, CSTEER_UM, bottom(cext).right + 1.0 + MIM_MARGIN, edge + MIM_MARGIN)
    rect("TopMetal1", steer_bus[0], sheet[0], plate(csteer).left + 1.5, sheet[1])
    rect("Metal5", bottom(csteer).left, 0.0, bottom(csteer).right, edge)
    stack("Metal2", "Metal5", bottom(csteer).left + 0.2, 0.03, bottom(csteer).right - 0.2, 0.83)

    # Place Ctap1 above the transistors and take d up to its top plate and the top edge
    ctap1 = mim(drawing, CTAP1_UM, cext.left, plate_top - CTAP1_UM - MIM_MARGIN)
    d_top = bottom(ctap1).bottom - 0.7
    rect("Metal3", s_bus[0], y_m2a + strip_y(1) - 0.05, s_bus[1], d_top)
    stack("Metal3", "TopMetal1", s_bus[0], m2b_top + 0.3, s_bus[1], d_top)
    rect("TopMetal1", s_bus[0], m2b_top + 0.3, s_bus[0] + 5.0, plate(ctap1).bottom + 1.0)
    rect("TopMetal1", plate(ctap1).center().x - 5.0, plate(ctap1).top - 1.0, plate(ctap1).center().x + 5.0, height)
    label("TopMetal1", "d", plate(ctap1).center().x, height - 0.4)

    # Place Ctap2 beside Ctap1, and Chi beside Ctap2, both against the top edge
    out_x = (bottom(ctap1).right, bottom(ctap1).right + 3.0)
    ctap2 = mim(drawing, CTAP2_UM, out_x[1] + 0.7 + MIM_MARGIN, plate_top - CTAP2_UM - MIM_MARGIN)
    chi = mim(drawing, CHI_UM, bottom(ctap2).right + 1.0 + MIM_MARGIN, plate_top - CHI_UM - MIM_MARGIN)
    rect("Metal5", bottom(chi).left, plate_top - 0.1, bottom(chi).right, height)
    stack("Metal2", "Metal5", bottom(chi).left + 0.2, height - 0.83, bottom(chi).right - 0.2, height - 0.03)

    # Join out from the bottom plate of Ctap1 to the top plate of Ctap2 and the top edge
    out_low = bottom(ctap1).bottom
    rect("Metal5", out_x[0] - 0.1, out_low, out_x[1], out_low + 8.6)
    stack("Metal5", "TopMetal1", plate(ctap1).right + 1.9, out_low + 0.6, out_x[1] - 0.1, out_low + 8.1)
    rect("TopMetal1", plate(ctap1).right + 1.9, out_low + 0.6, plate(ctap2).left + 1.2, plate(ctap2).top)
    rect("TopMetal1", plate(ctap1).right + 1.9, out_low + 0.6, plate(ctap1).right + 4.2, height)
    label("TopMetal1", "out", plate(ctap1).right + 3.0, height - 0.4)

    # Run a vss tab under Ctap2 from Chi's bottom plate, for Rtap and Rout
    rout_x, rout_y = out_x[0] + 1.2, out_low - 5.2
    vss_tab = (rout_y - 1.8, rout_y + 0.07)
    rect("Metal5", rout_x - 0.2, vss_tab[0], bottom(chi).left + 0.1, vss_tab[1])

    # Place Rout below the out tab, its out end up to the bottom plate of Ctap1
    drawing.place("rppd", {"w": "0.5u", "l": "4u", "b": "0"}, rout_x, rout_y)
    stack("Metal1", "Metal5", rout_x + 0.02, rout_y + 4.13, rout_x + 0.48, rout_y + 4.53)
    rect("Metal5", rout_x - 0.2, rout_y + 4.0, rout_x + 0.68, out_low + 0.1)
    stack("Metal1", "Metal5", rout_x + 0.02, rout_y - 0.53, rout_x + 0.48, rout_y - 0.13)

    # Place Rtap under Ctap2, tap end up to its bottom plate and vss end down to the tab
    rtap_x, rtap_y = bottom(ctap2).left + 0.6, bottom(ctap2).bottom - 2.0
    drawing.place("rppd", {"w": "20u", "l": "0.5u", "b": "0"}, rtap_x, rtap_y)
    head_low = (rtap_y - 0.43, rtap_y - 0.13)
    head_high = (rtap_y + 0.63, rtap_y + 0.93)
    stack("Metal1", "Metal5", rtap_x + 0.02, head_low[0], rtap_x + 19.98, head_low[1])
    stack("Metal1", "Metal5", rtap_x + 0.02, head_high[0], rtap_x + 19.98, head_high[1])
    rect("Metal5", rtap_x, head_high[0], rtap_x + 20.0, bottom(ctap2).bottom + 0.1)
    label("Metal5", "tap", rtap_x + 10.0, head_high[1] + 0.5)

    # Place Cb, Ccasc and Clo in one column beside Chi, their vss bottom plates joined and tied to the ring
    cb = mim(drawing, CB_UM, chi.right + 2 * MIM_MARGIN, edge + MIM_MARGIN)
    ccasc = mim(drawing, CCASC_UM, cb.left, cb.top + 2 * MIM_MARGIN)
    clo = mim(drawing, CLO_UM, cb.left, chi.bottom)
    zone_right = bottom(ccasc).right
    rect("Metal5", bottom(cb).left, 0.0, zone_right, edge)
    stack("Metal2", "Metal5", bottom(cb).left + 0.2, 0.03, zone_right - 0.2, 0.83)
    label("Metal5", "vss", (bottom(cb).left + zone_right) / 2, 0.6)

    # Work out the lane between Csteer and Cb for the bias lines, Rsteer, Rhi and Rlo
    lane = (bottom(csteer).right + 0.8, bottom(cb).left - 0.7)
    ibias_x = (lane[0] + 6.0, lane[0] + 8.0)
    rhi_x, rlo_x = lane[0] + 9.0, lane[0] + 10.8
    if rlo_x + 3.0 > lane[1]:
        raise SystemExit("lna_core: the lane between Csteer and Cb is too narrow")

    # Take ibias over on Metal4 above Csteer, down the lane to Cb and to the bottom edge
    jog_x = bottom(csteer).left - 2.3
    ibias_y = (bottom(csteer).top + 0.5, bottom(csteer).top + 1.5)
    stack("Metal2", "Metal4", rb_x + 0.7, ibias_low + 0.05, cell_x - 0.2, ibias_high)
    rect("Metal4", rb_x + 0.7, ibias_low + 0.05, jog_x + 1.0, ibias_high)
    rect("Metal4", jog_x, ibias_low + 0.05, jog_x + 1.0, ibias_y[1])
    rect("Metal4", jog_x, ibias_y[0], ibias_x[1], ibias_y[1])
    rect("Metal4", ibias_x[0], 22.0, ibias_x[1], ibias_y[1])
    stack("Metal4", "TopMetal1", ibias_x[0], 18.0, ibias_x[1], 22.0)
    rect("TopMetal1", lane[0], 18.0, plate(cb).left + 1.5, 22.0)
    rect("TopMetal1", lane[0], 0.0, lane[0] + 2.0, 22.0)
    label("TopMetal1", "ibias", lane[0] + 1.0, 0.6)

    # Take the M2a gates right on Metal2, then over on TopMetal1 to Ccasc
    casc_low, casc_high = y_m2a + GATE_BAR_INSET, m2a_top - GATE_BAR_INSET
    riser = (side_x + 2.4, side_x + 5.4)
    casc_y = (casc_low + 0.8, casc_low + 6.8)
    for y in m2a:
        gate_bar_vias(drawing, cell_x, y + GATE_BAR_INSET, y + cell_height(M2A_FINGERS) - GATE_BAR_INSET, "right")
    rect("Metal2", cell_x + 6.365, casc_low, cell_x + 7.3, casc_high)
    rect("Metal2", cell_x + 7.3, casc_y[0], riser[1], casc_y[1])
    stack("Metal2", "TopMetal1", riser[0], casc_y[0], riser[1], casc_y[1])
    rect("TopMetal1", riser[0], casc_y[0], plate(ccasc).left + 1.5, casc_y[1])
    label("Metal2", "casc", cell_x + 8.5, (casc_y[0] + casc_y[1]) / 2)

    # Take the M2b gates right on Metal2, then over on TopMetal1 and up into Chi
    hi_low, hi_high = m2b_gate[0][0], m2b_gate[-1][1]
    hi_y = (hi_low + 0.3, hi_low + 3.3)
    hi_line = (hi_y[0] - 2.1, hi_y[1] - 2.1)
    rect("Metal2", cell_x + 6.36, hi_low, cell_x + 7.3, hi_high)
    rect("Metal2", cell_x + 7.3, hi_y[0], riser[1], hi_y[1])
    stack("Metal2", "TopMetal1", riser[0], hi_y[0], riser[1], hi_y[1])
    rect("TopMetal1", riser[0], hi_line[0], rhi_x + 1.2, hi_line[1])
    rect("TopMetal1", plate(chi).left + 6.0, hi_line[0], plate(chi).left + 16.0, plate(chi).bottom + 1.2)
    label("Metal2", "casc_hi", cell_x + 8.5, (hi_y[0] + hi_y[1]) / 2)
    if hi_line[0] < casc_y[1] + 1.64:
        raise SystemExit("lna_core: the casc_hi line comes too close to the casc line")

    # Take the M2c gates up their own Metal2 strap, then over on Metal2 and up the lane into Clo
    lo_low = m2c_gate[0][0]
    lo_y = (ibias_y[1] + 0.4, ibias_y[1] + 1.4)
    lo_strap = (side_x + NMOS_MIRROR - 7.3, side_x + NMOS_MIRROR - 6.36)
    lo_riser = (lane[1] - 2.0, lane[1])
    lo_tab = (plate(ccasc).top + 1.8, plate(chi).bottom - 2.0)
    rect("Metal2", lo_strap[0], lo_low, lo_strap[1], lo_y[1])
    rect("Metal2", lo_strap[0], lo_y[0], lo_riser[1], lo_y[1])
    rect("Metal2", lo_riser[1] - 1.0, lo_y[0], lo_riser[1], lo_tab[1])
    stack("Metal2", "TopMetal1", lo_riser[0], lo_tab[0], lo_riser[1], lo_tab[1])
    rect("TopMetal1", lo_riser[0], lo_tab[0], plate(clo).left + 2.5, lo_tab[1])
    rect("TopMetal1", plate(clo).left + 0.5, lo_tab[0], plate(clo).left + 2.5, plate(clo).bottom + 1.2)
    label("Metal2", "casc_lo", lo_strap[1] + 1.0, (lo_y[0] + lo_y[1]) / 2)
    if casc_y[0] < lo_y[1] + 0.6:
        raise SystemExit("lna_core: the casc line comes too close to the casc_lo line")

    # Place Rhi and Rlo in the lane
    rlo_y, rhi_y = lo_y[1] + 1.2, hi_line[0] - 10.6
    drawing.place("rppd", {"w": "0.5u", "l": "10u", "b": "0"}, rlo_x, rlo_y)
    drawing.place("rppd", {"w": "0.5u", "l": "10u", "b": "0"}, rhi_x, rhi_y)

    # Take the gain ends down to the bottom edge on Metal3. The labels in the lane are staggered in
    # height, because the lane is narrower than their text in the picture.
    for x, y, edge_x, port, label_y in ((rlo_x, rlo_y, lane[1] - 0.8, "gain_lo", 10.6),
                                        (rhi_x, rhi_y, rhi_x, "gain_hi", 5.6)):
        stack("Metal1", "Metal3", x + 0.02, y - 0.53, x + 0.48, y - 0.13)
        rect("Metal3", x - 0.02, 12.0, x + 0.52, y - 0.13)
        rect("Metal3", min(x, edge_x) - 0.02, 12.0, max(x, edge_x) + 0.52, 12.54)
        rect("Metal3", edge_x - 0.02, 0.0, edge_x + 0.52, 12.54)
        label("Metal3", port, edge_x + 0.25, label_y)

    # Join Rlo's casc_lo end to the casc_lo riser, and Rhi's casc_hi end to the casc_hi line
    stack("Metal1", "Metal2", rlo_x + 0.02, rlo_y + 10.13, rlo_x + 0.48, rlo_y + 10.53)
    rect("Metal2", rlo_x + 0.02, rlo_y + 10.13, lo_riser[1], rlo_y + 10.53)
    stack("Metal1", "Metal4", rhi_x + 0.02, rhi_y + 10.13, rhi_x + 0.48, rhi_y + 10.53)
    rect("Metal4", rhi_x - 0.75, rhi_y + 10.13, rhi_x + 1.2, hi_line[1])
    stack("Metal4", "TopMetal1", rhi_x - 0.75, hi_line[0], rhi_x + 1.2, hi_line[1])
    if rhi_y - 0.6 < lo_y[1] + 0.3:
        raise SystemExit("lna_core: Rhi's gain end comes too close to the casc_lo line")

    # Place the decoupler Cdec1 to Cdec4 in a square, tops joined on TopMetal1
    column = (zone_right, zone_right + 4.0)
    pitch = CDEC_UM + 2 * MIM_MARGIN
    cdec = [mim(drawing, CDEC_UM, column[1] + MIM_MARGIN + i * pitch, edge + MIM_MARGIN + j * pitch)
            for j in range(2) for i in range(2)]
    for a, b in ((0, 1), (2, 3)):
        y = plate(cdec[a]).center().y
        rect("TopMetal1", plate(cdec[a]).right - 1.0, y - 10.0, plate(cdec[b]).left + 1.0, y + 10.0)
    for a, b in ((0, 2), (1, 3)):
        x = plate(cdec[a]).center().x
        rect("TopMetal1", x - 10.0, plate(cdec[a]).top - 1.0, x + 10.0, plate(cdec[b]).bottom + 1.0)
    vdd_x = plate(cdec[2]).center().x - 15.0
    rect("TopMetal1", vdd_x - 5.0, plate(cdec[2]).top - 1.0, vdd_x + 5.0, height)
    label("TopMetal1", "vdd", vdd_x, height - 0.4)
    width = bottom(cdec[3]).right + edge

    # Place Rsteer in the lane beside Csteer, steer end onto its top plate
    rsteer_x, rsteer_y = lane[0] + 2.53, common.snap(csteer.center().y - 5.0)
    drawing.place("rppd", {"w": "10u", "l": "0.5u", "b": "0"}, rsteer_x, rsteer_y, 90)
    steer_head = (rsteer_x - 0.93, rsteer_x - 0.63)
    vdd_head = (rsteer_x + 0.13, rsteer_x + 0.43)
    stack("Metal1", "Metal5", steer_head[0], rsteer_y + 0.02, steer_head[1], rsteer_y + 9.98)
    stack("Metal1", "Metal5", vdd_head[0], rsteer_y + 0.02, vdd_head[1], rsteer_y + 9.98)
    rect("Metal5", lane[0], rsteer_y, steer_head[1], rsteer_y + 10.0)
    stack("Metal5", "TopMetal1", lane[0], rsteer_y + 1.0, steer_head[0] - 0.1, rsteer_y + 9.0)
    rect("TopMetal1", plate(csteer).right - 1.5, rsteer_y + 1.0, steer_head[0] - 0.1, rsteer_y + 9.0)

    # Feed Rsteer from the Cdec top plates on TopMetal2
    feed_x = (vdd_head[1] + 0.24, vdd_head[1] + 2.4)
    vdd_y = (rsteer_y + 3.5, rsteer_y + 6.5)
    rect("Metal5", vdd_head[0], rsteer_y, feed_x[1], rsteer_y + 10.0)
    stack("Metal5", "TopMetal2", feed_x[0], vdd_y[0], feed_x[1], vdd_y[1])
    rect("TopMetal2", feed_x[0], vdd_y[0], plate(cdec[0]).left + 4.0, vdd_y[1])
    drawing.vias(*VIAS[-1], plate(cdec[0]).left + 1.0, vdd_y[0], plate(cdec[0]).left + 4.0, vdd_y[1])
    if feed_x[1] > ibias_x[0] - 0.6:
        raise SystemExit("lna_core: Rsteer's vdd end comes too close to the ibias line")

    # Place Rdec across the column between Cb and Cdec, with Metal5 tabs over its ends
    middle = (column[0] + column[1]) / 2
    rdec_y = edge + 3.8
    drawing.place("rppd", {"w": "20u", "l": "0.5u", "b": "0"}, middle + 0.25, rdec_y, 90)
    vss_head = (middle - 0.68, middle - 0.38)
    dec_head = (middle + 0.38, middle + 0.68)
    stack("Metal1", "Metal5", vss_head[0], rdec_y + 0.02, vss_head[1], rdec_y + 19.98)
    stack("Metal1", "Metal5", dec_head[0], rdec_y + 0.02, dec_head[1], rdec_y + 19.98)
    rect("Metal5", column[0] - 0.1, rdec_y, vss_head[1], rdec_y + 20.0)
    rect("Metal5", dec_head[0], rdec_y, column[1] + 0.1, rdec_y + 20.0)
    label("Metal5", "dec", dec_head[1] + 0.3, rdec_y + 10.0)

    # Place Rcasc in the same column, from the Ccasc top plate to the Cdec top plates
    rcasc_y = ccasc.top - 9.0
    drawing.place("rppd", {"w": "0.5u", "l": "10u", "b": "0"}, middle - 0.25, rcasc_y)
    for low, high in ((rcasc_y - 0.53, rcasc_y - 0.13), (rcasc_y + 10.13, rcasc_y + 10.53)):
        stack("Metal1", "Metal4", middle - 0.23, low, middle + 0.23, high)
    stack("Metal4", "TopMetal1", column[0] + 0.7, rcasc_y - 1.3, column[1] - 0.9, rcasc_y + 1.1)
    rect("TopMetal1", plate(ccasc).right - 0.6, rcasc_y - 1.3, column[1] - 0.9, rcasc_y + 1.1)
    stack("Metal4", "TopMetal1", column[0] + 0.9, rcasc_y + 9.6, column[1] - 0.7, rcasc_y + 12.0)
    rect("TopMetal1", column[0] + 0.9, rcasc_y + 9.6, plate(cdec[0]).left + 0.6, rcasc_y + 12.0)

    return width, height


def draw_ring(drawing, width, height):
    """A ptap ring on the cell's edge, with Metal1 and Metal2 over it."""
    rect = drawing.rect
    for layer, inset, band in (("pSD", 0.0, 0.86), ("Activ", 0.03, 0.8), ("Metal1", 0.03, 0.8), ("Metal2", 0.03, 0.8)):
        rect(layer, inset, inset, width - inset, inset + band)
        rect(layer, inset, height - inset - band, width - inset, height - inset)
        rect(layer, inset, inset + band, inset + band, height - inset - band)
        rect(layer, width - inset - band, inset + band, width - inset, height - inset - band)
    centre = 0.43

    def points(length, pitch):
        count = int((length - 2 * centre) / pitch + 1e-6)
        return [centre + i * pitch for i in range(count + 1)]

    for layer, pitch, half in (("Cont", 0.36, 0.08), ("Via1", 1.0, 0.095)):
        for x in points(width, pitch):
            for y in (centre, height - centre):
                rect(layer, x - half, y - half, x + half, y + half)
        for y in points(height, pitch)[1:-1]:
            for x in (centre, width - centre):
                rect(layer, x - half, y - half, x + half, y + half)


def latchup_margin(drawing):
    """Farthest point of N+ outside a well from a substrate tie, sampled on a 0.1 um grid."""
    well, psd, activ = drawing.region("NWell"), drawing.region("pSD"), drawing.region("Activ")
    reach, where = common.tie_reach(drawing, (activ - psd) - well, (activ & psd) - well, step=0.1)
    limit = common.TIE_REACH
    print(f"lna_core: LU.b, farthest N+ point from a substrate tie is {reach:.2f} um at "
          f"({where[0]:.2f}, {where[1]:.2f}), rule {limit:.0f} um, margin {limit - reach:.2f} um")
    return limit - reach


def wide_margins(drawing):
    """Least space beside each wide line, per layer, against the rule it was drawn to."""
    worst = math.inf
    rules = sorted(common.wide_rules(METALS), key=lambda rule: METALS.index(rule[0]))
    for layer, wider, run, space, lines, least in common.wide_spaces(drawing, rules):
        if not lines:
            print(f"lna_core: {layer}, no line wider than {wider:g} um")
        elif least is None:
            print(f"lna_core: {layer}, nothing within {common.WIDE_REACH:g} um of a line wider than {wider:g} um "
                  f"over a run above {run:g} um, rule {space:g} um")
        else:
            worst = min(worst, least - space)
            print(f"lna_core: {layer}, least space beside a line wider than {wider:g} um over a run above {run:g} "
                  f"um is {least:.3f} um, rule {space:g} um, margin {least - space:.3f} um")
    return worst


def main():
    parser = argparse.ArgumentParser(description="Draw lna_core with the kit's PCells")
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    print("lna_core: placing PCells")
    drawing = Drawing("lna_core")
    width, height = build(drawing)
    draw_ring(drawing, width, height)
    print(f"lna_core: cell {width:.2f} x {height:.2f} um, area {width * height:.0f} um2")

    print("lna_core: measuring the drawn shapes")
    latch = latchup_margin(drawing)
    wide = wide_margins(drawing)

    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    drawing.layout.write(args.gds)
    print(f"lna_core: wrote {args.gds}")
    if args.png:
        # Keep KLayout's own layer list under the styles, which draws the ring, contacts and vias
        common.write_png(drawing, args.png, STYLES, labels=("Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1"),
                         text_size=3, text_colour="#000000", defaults=True)
        print(f"lna_core: wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")

    if latch < 0 or wide < 0:
        print("lna_core: a measured margin is negative", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
