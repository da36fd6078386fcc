# bias_cgm layout
import argparse
import os
import sys

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
PYCELLS = os.path.join(KIT, 'libs.tech/klayout/python')
sys.path += [PYCELLS, os.path.join(PYCELLS, 'pycell4klayout-api/source/python')]
STDCELLS = os.path.join(KIT, 'libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

import common  # noqa: E402

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'NWell': (31, 0), 'EXTBlock': (111, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0),
    'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopMetal1': (126, 0), 'TopMetal2': (134, 0),
    'Text': (63, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4']
VIAS = ['Via1', 'Via2', 'Via3']

# Picture, devices filled and the upper metals hatched
STYLES = [('NWell', 0xd9d9d9, 0), ('pSD', 0xc8c800, 2), ('Activ', 0x2ca02c, 0), ('GatPoly', 0xd62728, 0),
          ('Metal1', 0x1f77b4, 5), ('Metal2', 0x9467bd, 9), ('Metal3', 0x17becf, 10),
          ('Metal4', 0xff7f0e, 1), ('Text', 0x000000, 1)]

# Unit fingers and the spacing of the arrays
PMOS_UNIT = {'w': '10u', 'l': '2u', 'ng': '1'}
NMOS_UNIT = {'w': '10u', 'l': '4u', 'ng': '1'}
UNIT_GAP = 0.38
ROW_H = 10.0
BAR_GAP = 1.0
TIE_H = 1.0
TIE_SPACE = 0.4
TRACK_H = 0.8

# An array lists its rows top to bottom and a tie or a gate bar for each side of a row. A drain on
# 'gate' is tied to the bar, and dummy_gate is the net of the end dummies' gates.

# PMOS legs on pgate: a Mp_diode, m Mp_mirror, b Mp_ibias, d Mp_idet, s Mp_sense, t Mp_start_sense.
# Each leg's centroid is the array's centre, except that Mp_start_sense sits beside Mp_sense and
# Mp_ibias takes up the difference (1/19 of a pitch).
MIRROR = {
    'kind': 'pmos', 'unit': PMOS_UNIT, 'supply': 'vdd', 'tie': 'ntap1', 'gate': 'pgate', 'dummy_gate': 'vdd',
    'rows': ['bbbambbbmdb', 'abmbbstabba', 'bdbbmabmbbb'],
    'sides': ['tie', 'bar', 'bar', 'tie'],
    'source': dict.fromkeys('ambdst', 'vdd'),
    'drain': {'a': 'gate', 'm': 'ngate', 'b': 'ibias', 'd': 'idet', 's': 'sense', 't': 'start'},
    'slots': {'vdd': 0.9, 'ibias': 2.54, 'ngate': 4.18, 'idet': 5.82, 'sense': 7.46, 'start': 9.1},
}

# NMOS pair on ngate: A Mn_degen, B Mn_diode
PAIR = {
    'kind': 'nmos', 'unit': NMOS_UNIT, 'supply': 'vss', 'tie': 'ptap1', 'gate': 'ngate', 'dummy_gate': 'vss',
    'rows': ['AAAAA', 'ABABA', 'ABABA', 'AAAAA'],
    'sides': ['tie', 'bar', 'tie', 'bar', 'tie'],
    'source': {'A': 'degen', 'B': 'vss'},
    'drain': {'A': 'pgate', 'B': 'gate'},
    'slots': {'degen': 1.3, 'pgate': 5.0, 'vss': 8.7},
}

# Bias-good copy on sense: C Mn_compare, S Mn_sense
SENSE = {
    'kind': 'nmos', 'unit': NMOS_UNIT, 'supply': 'vss', 'tie': 'ptap1', 'gate': 'sense', 'dummy_gate': 'vss',
    'rows': ['CSC'],
    'sides': ['bar', 'tie'],
    'source': {'C': 'vss', 'S': 'vss'},
    'drain': {'C': 'compare', 'S': 'gate'},
    'slots': {'vss': 2.0, 'compare': 6.0},
}

# rppd units: D Rdegen (three in parallel), C Rcompare (nine in series), X dummy. Both centroids lie
# on the centre strip, which is a dummy, because two odd counts cannot both be centred in one row
# around a unit of their own.
RES_UNIT = {'w': '0.5u', 'l': '11.08u', 'b': '0'}
RES_LENGTH = 11.08
RES_PITCH = 0.9
RES_ROW = 'XCCDCCCXDCDCCCX'

# Floorplan: the mirror above the bias-good row and the rppd units on the left, the pair above the
# control row on the right, the vss strap along the bottom edge and the vdd strap along the top
MIRROR_X, PAIR_X, RES_X = 1.0, 41.4, 26.9
SENSE_Y, STRAP_H = 3.2, 2.5
CONTROL_X, CONTROL_Y, CONTROL_RAIL = 41.6, 3.3, 2.62

# Metal3 columns over the blocks (x), Metal4 lines along the control row and across to the pair (y)
MIRROR_COLUMNS = {'vdd': (4.0, 34.0, 38.0), 'ibias': 7.0, 'sense': 10.0, 'start': 13.0, 'idet': 16.0,
                  'ngate': 20.0, 'pgate': 25.0}
SENSE_COLUMNS = {'vss': 18.0, 'compare': 19.5}
PAIR_COLUMNS = {'degen': 47.0, 'pgate': 52.5, 'ngate': 55.0, 'vss': (57.5, 70.6)}
RES_EXIT = 40.2
CONTROL_LINES = {'compare': 3.4, 'ibias': 4.15, 'sense': 4.9, 'start': 5.65, 'en_b': 6.4, 'pgate': 6.4,
                 'ngate': 7.15, 'en': 7.9}
CROSSING_Y = {'ngate': 33.0, 'pgate': 35.0}


class Drawing(common.Drawing):
    def __init__(self):
        super().__init__('bias_cgm', LAYERS)
        self.cells = {}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = super().pcell(name, params)
        return self.cells[key]

    def vias(self, layer, x, y, columns=1, rows=1, size=0.19, pitch=0.41):
        for i in range(columns):
            for j in range(rows):
                cx = x + (i - (columns - 1) / 2) * pitch
                cy = y + (j - (rows - 1) / 2) * pitch
                self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def stack(self, x, y, bottom, top, columns=1, rows=1, pad=None):
        """Drop vias from one metal to another at (x, y), with a pad on every level between."""
        low, high = METALS.index(bottom), METALS.index(top)
        half_x = pad if pad else 0.2 + 0.205 * (columns - 1)
        half_y = pad if pad else 0.2 + 0.205 * (rows - 1)
        for level in range(low, high + 1):
            self.rect(METALS[level], x - half_x, y - half_y, x + half_x, y + half_y)
        for level in range(low, high):
            self.vias(VIAS[level], x, y, columns, rows)


def strip_via(draw, strip, y, rows=2):
    """Land a source or drain strip on the Metal2 track at y through a widened pad."""
    x = strip.center().x
    half = 0.145 + 0.205 * (rows - 1)
    draw.rect('Metal1', x - 0.145, y - half, x + 0.145, y + half)
    draw.vias('Via1', x, y, rows=rows)


def bar_contacts(draw, finger, y):
    """Contact a gate finger's poly in a bar at y, one contact every 0.6 um along it."""
    count = max(1, int((finger.width() - 0.3) / 0.6) + 1)
    for i in range(count):
        x = finger.center().x + (i - (count - 1) / 2) * 0.6
        draw.rect('Cont', x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def draw_array(draw, spec, x0, y0):
    """Draw unit rows with end dummies, gate bars, ties and Metal2 tracks; return where they lie."""
    unit = draw.pcell(spec['kind'], spec['unit'])
    width = unit.dbbox_per_layer(draw.index['Activ']).width()
    pitch = width + UNIT_GAP
    rows, sides = spec['rows'], spec['sides']
    columns = len(rows[0]) + 2
    right = x0 + columns * pitch - UNIT_GAP

    # Stack the sides and rows from the bottom
    row_y, ties, gaps, y = [0.0] * len(rows), {}, {}, y0
    for side in reversed(range(len(sides))):
        if sides[side] == 'tie':
            ties[side] = y if side == len(rows) else y + TIE_SPACE
            y = ties[side] + TIE_H + (TIE_SPACE if side > 0 else 0)
        else:
            gaps[side] = (y, y + BAR_GAP)
            y += BAR_GAP
        if side > 0:
            row_y[side - 1] = y
            y += ROW_H
    top = y

    # Place the units, a dummy at each end of every row
    units = []
    for row in range(len(rows)):
        units.append([])
        for column in range(columns):
            placed = draw.place(spec['kind'], spec['unit'], x0 + column * pitch, row_y[row])
            strips = draw.boxes(placed, 'Metal1')
            units[row].append({'source': strips[0], 'drain': strips[-1], 'finger': draw.boxes(placed, 'GatPoly')[0]})

    # Fill the implant and well between units, which would otherwise leave notches
    if spec['kind'] == 'pmos':
        for row in range(len(rows)):
            draw.rect('pSD', x0 - 0.18, row_y[row] - 0.3, right + 0.18, row_y[row] + ROW_H + 0.3)
        draw.rect('NWell', x0 - 0.31, y0 - 0.24, right + 0.31, top + 0.24)

    # Join each gap's gate fingers on a contacted bar, the end dummies on heads of their own
    bars = []
    on_bar = spec['dummy_gate'] == spec['gate']
    inside = range(columns) if on_bar else range(1, columns - 1)
    for side, (low, high) in gaps.items():
        nearby = [row for row in (side - 1, side) if 0 <= row < len(rows)]
        centre = (low + high) / 2
        first, last = units[nearby[0]][inside[0]], units[nearby[0]][inside[-1]]
        start, end = first['source'].left, last['drain'].right
        draw.rect('GatPoly', first['finger'].left, low + 0.1, last['finger'].right, high - 0.1)
        draw.rect('Metal1', start, centre - 0.2, end, centre + 0.2)
        draw.rect('Metal2', start, centre - 0.2, end, centre + 0.2)
        bars.append((centre, start, end))
        for column in inside:
            finger = units[nearby[0]][column]['finger']
            bar_contacts(draw, finger, centre)
            draw.vias('Via1', finger.center().x + 0.3, centre)
        for column in () if on_bar else (0, columns - 1):
            finger = units[nearby[0]][column]['finger']
            strip_left = units[nearby[0]][column]['source'].left
            strip_right = units[nearby[0]][column]['drain'].right
            draw.rect('GatPoly', finger.left, low + 0.1, finger.right, high - 0.1)
            bar_contacts(draw, finger, centre)
            draw.rect('Metal1', strip_left, low, strip_right, high)

    # Tie the diode-connected drains to the bar above them, or below where there is none
    for row, pattern in enumerate(rows):
        for column, letter in enumerate(pattern, start=1):
            if spec['drain'][letter] != 'gate':
                continue
            drain = units[row][column]['drain']
            if row in gaps:
                draw.rect('Metal1', drain.left, drain.top, drain.right, gaps[row][0] + BAR_GAP / 2)
            else:
                draw.rect('Metal1', drain.left, gaps[row + 1][1] - BAR_GAP / 2, drain.right, drain.bottom)

    # Place the ties and short the end dummies to them
    tie_boxes = []
    for side, y in ties.items():
        placed = draw.place(spec['tie'], {'w': f'{right - x0:.2f}u', 'l': f'{TIE_H}u'}, x0, y)
        tie_boxes.append(draw.boxes(placed, 'Metal1')[0])
        for row in (side - 1, side):
            if not 0 <= row < len(rows):
                continue
            for column in (0, columns - 1):
                strip_left = units[row][column]['source'].left
                strip_right = units[row][column]['drain'].right
                edge = row_y[row] + ROW_H if row == side else row_y[row]
                draw.rect('Metal1', strip_left, edge, strip_right, y + TIE_H / 2)

    # Land every unit strip on its net's Metal2 track
    tracks = {}
    for row, pattern in enumerate(rows):
        nets = {spec['source'][letter] for letter in pattern}
        nets |= {spec['drain'][letter] for letter in pattern} - {'gate'}
        for net in sorted(nets):
            y = row_y[row] + spec['slots'][net]
            ends = (0, -1) if net == spec['supply'] else (1, -2)
            draw.rect('Metal2', units[row][ends[0]]['source'].left - 0.1, y - TRACK_H / 2,
                      units[row][ends[1]]['drain'].right + 0.1, y + TRACK_H / 2)
            tracks.setdefault(net, []).append(y)
        for column, letter in enumerate(pattern, start=1):
            strip_via(draw, units[row][column]['source'], row_y[row] + spec['slots'][spec['source'][letter]])
            if spec['drain'][letter] != 'gate':
                strip_via(draw, units[row][column]['drain'], row_y[row] + spec['slots'][spec['drain'][letter]])
        if spec['supply'] in nets:
            for column in (0, columns - 1):
                for strip in (units[row][column]['source'], units[row][column]['drain']):
                    strip_via(draw, strip, row_y[row] + spec['slots'][spec['supply']])

    return {'box': db.DBox(x0, y0, right, top), 'tracks': tracks, 'bars': bars, 'ties': tie_boxes}


def draw_resistors(draw, x0, y0):
    """Place the rppd units in one row and wire Rcompare's string, Rdegen's parallel units and the dummies."""
    strips = []
    for index in range(len(RES_ROW)):
        placed = draw.place('rppd', RES_UNIT, x0 + index * RES_PITCH, y0)
        heads = draw.boxes(placed, 'Metal1')
        strips.append({'bottom': heads[0], 'top': heads[1]})
    right = x0 + (len(RES_ROW) - 1) * RES_PITCH + 0.5

    # Fill the implant and the block layer between the units
    draw.rect('pSD', x0 - 0.18, y0 - 0.61, right + 0.18, y0 + RES_LENGTH + 0.61)
    draw.rect('EXTBlock', x0 - 0.2, y0 - 0.61, right + 0.2, y0 + RES_LENGTH + 0.61)

    # Draw the degen line above and the vss line below, with stubs from the D and X heads
    degen_y = y0 + RES_LENGTH + 0.93
    vss_y = y0 - 0.93
    degen = [i for i, letter in enumerate(RES_ROW) if letter == 'D']
    draw.rect('Metal1', strips[degen[0]]['top'].left, degen_y - 0.2, strips[degen[-1]]['top'].right, degen_y + 0.2)
    vss = draw.rect('Metal1', x0 - 0.2, vss_y - 0.2, right + 0.2, vss_y + 0.2)
    for index, letter in enumerate(RES_ROW):
        head = strips[index]
        if letter == 'D':
            draw.rect('Metal1', head['top'].left, head['top'].top, head['top'].right, degen_y)
        if letter in 'DX':
            draw.rect('Metal1', head['bottom'].left, vss_y, head['bottom'].right, head['bottom'].bottom)
        if letter == 'X':
            draw.rect('Metal1', head['bottom'].left, head['bottom'].bottom, head['top'].right, head['top'].top)

    # Wire Rcompare's units in series, alternating ends, jumping over the others on Metal2
    chain = [i for i, letter in enumerate(RES_ROW) if letter == 'C']
    for step, (a, b) in enumerate(zip(chain, chain[1:])):
        end = 'bottom' if step % 2 == 0 else 'top'
        first, second = strips[a][end], strips[b][end]
        if b == a + 1:
            draw.rect('Metal1', first.left, first.bottom, second.right, first.top)
        else:
            y = first.center().y
            draw.vias('Via1', first.center().x, y)
            draw.vias('Via1', second.center().x, y)
            draw.rect('Metal2', first.center().x - 0.15, y - 0.15, second.center().x + 0.15, y + 0.15)

    # Return the string's two ends and the degen line
    supply_end = strips[chain[0]]['top']
    compare_end = strips[chain[-1]]['top' if len(chain) % 2 == 0 else 'bottom']
    box = db.DBox(x0 - 0.2, vss_y - 0.2, right + 0.2, degen_y + 0.2)
    return {'vdd': supply_end, 'compare': compare_end, 'degen': (degen_y, strips[degen[-1]]['top'].right),
            'vss': vss, 'box': box}


def gate_pad(draw, finger, side, shift=0.0, at=None):
    """Contact a gate finger beyond one end (side +1 above, -1 below); return the pin, shift to the left."""
    x = finger.center().x if at is None else at
    end = finger.top if side > 0 else finger.bottom
    left, right = min(finger.left, x - 0.15), max(finger.right, x + 0.15)
    if at is not None:
        left, right = x - 0.15, x + 0.15
    draw.rect('GatPoly', left, end - side * 0.05, right, end + side * 0.36)
    y = end + side * 0.16
    draw.rect('Cont', x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    draw.rect('Metal1', x - 0.15 - shift, y - 0.15, x + 0.15, y + 0.15)
    return db.DPoint(x - shift, y)


def strip_pin(draw, strip, y):
    """A pin on a source or drain strip, with a Metal1 pad wide enough for a via."""
    x = strip.center().x
    draw.rect('Metal1', x - 0.165, y - 0.15, x + 0.165, y + 0.15)
    return db.DPoint(x, y)


def small(draw, kind, params, x, y):
    """Place one small device and return its strips, finger and active box."""
    placed = draw.place(kind, params, x, y)
    strips = draw.boxes(placed, 'Metal1')
    return {'source': strips[0], 'drain': strips[-1], 'finger': draw.boxes(placed, 'GatPoly')[0],
            'activ': draw.boxes(placed, 'Activ')[0]}


def copy_stdcell(draw, name):
    """Copy one cell of the kit's standard-cell GDS into the layout."""
    if name in draw.cells:
        return draw.cells[name]
    library = db.Layout()
    library.read(STDCELLS)
    cell = draw.layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    draw.cells[name] = cell
    return cell


def cell_pins(cell):
    """The positions of a cell's pin labels, by name."""
    pins = {}
    for index in cell.layout().layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            pins[shape.text_string] = shape.dtext.position()
    return pins


def draw_control(draw, x0, rail_y, bottom_y):
    """Place the start-up and power-down devices and the two kit inverters above the vss strap."""
    pins = {}

    def pin(net, point):
        pins.setdefault(net, []).append(point)

    # Place the start-up pull-down, its enable switch and the power-down switches on the vss rail
    pull = small(draw, 'nmos', {'w': '0.15u', 'l': '20u', 'ng': '1'}, x0 + 0.4, bottom_y)
    enable = small(draw, 'nmos', {'w': '0.3u', 'l': '0.13u', 'ng': '1'}, x0 + 21.7, bottom_y)
    switches = [(small(draw, 'nmos', {'w': width, 'l': '0.13u', 'ng': '1'}, x0 + offset, bottom_y), net)
                for offset, width, net in ((23.4, '1u', 'ngate'), (25.4, '1u', 'sense'), (27.4, '2u', 'ibias'))]
    for device in [pull] + [switch for switch, _ in switches]:
        source = device['source']
        draw.rect('Metal1', source.left - 0.05, rail_y, source.right + 0.05, source.top)

    # Join the pull-down's drain to the enable switch's source (pull)
    draw.rect('Metal1', pull['drain'].left, pull['drain'].bottom, enable['source'].right, pull['drain'].top)
    pin('en', gate_pad(draw, enable['finger'], 1, shift=0.5))
    pin('start', strip_pin(draw, enable['drain'], enable['drain'].center().y))
    for switch, net in switches:
        pin('en_b', gate_pad(draw, switch['finger'], 1, shift=0.5))
        pin(net, strip_pin(draw, switch['drain'], switch['activ'].top - 0.5))

    # Place the PMOS kick and power-down switches in a well of their own with a tie above
    pmos_y = bottom_y + 2.0
    tie_y = pmos_y + 2.4
    kick = small(draw, 'pmos', {'w': '1u', 'l': '0.5u', 'ng': '1'}, x0 + 3.4, pmos_y)
    off_start = small(draw, 'pmos', {'w': '0.5u', 'l': '0.13u', 'ng': '1'}, x0 + 5.8, pmos_y)
    off_pgate = small(draw, 'pmos', {'w': '2u', 'l': '0.13u', 'ng': '1'}, x0 + 7.8, pmos_y)
    draw.rect('NWell', x0 + 2.6, pmos_y - 1.0, x0 + 9.8, tie_y + TIE_H + 0.3)
    tie = draw.place('ntap1', {'w': '6.4u', 'l': f'{TIE_H}u'}, x0 + 3.0, tie_y)
    rail = draw.boxes(tie, 'Metal1')[0]
    for device in (kick, off_start, off_pgate):
        source = device['source']
        draw.rect('Metal1', source.left - 0.05, source.bottom, source.right + 0.05, rail.bottom + 0.1)
    pin('start', gate_pad(draw, kick['finger'], -1, shift=0.35))
    pin('ngate', strip_pin(draw, kick['drain'], kick['activ'].center().y))
    pin('en', gate_pad(draw, off_start['finger'], -1, shift=0.35))
    pin('start', strip_pin(draw, off_start['drain'], off_start['activ'].center().y))
    pin('en', gate_pad(draw, off_pgate['finger'], -1, shift=0.35))
    pin('pgate', strip_pin(draw, off_pgate['drain'], off_pgate['activ'].center().y))

    # Tie the pull-down's gate up to the well tie (vdd)
    gate = gate_pad(draw, pull['finger'], 1, at=x0 + 10.2)
    draw.rect('Metal1', rail.right - 0.3, rail.bottom, gate.x + 0.15, rail.top)
    draw.rect('Metal1', gate.x - 0.15, gate.y, gate.x + 0.15, rail.top)

    # Copy the kit inverters in, en to en_b and compare to bias_ok, abutted on the vss rail
    inverter = copy_stdcell(draw, 'sg13g2_inv_1')
    labels = cell_pins(inverter)
    step = inverter.dbbox_per_layer(draw.index['Activ']).width()
    for index, (net_in, net_out) in enumerate((('en', 'en_b'), ('compare', 'bias_ok'))):
        origin = db.DVector(x0 + 31.6 + index * step, rail_y)
        draw.top.insert(db.DCellInstArray(inverter.cell_index(), db.DTrans(origin)))
        pin(net_in, labels['A'] + origin)
        pin(net_out, labels['Y'] + origin)

    # Take the inverters' vdd rail up to the supply line
    supply_y = tie_y + TIE_H + 0.35
    draw.rect('Metal1', x0 + 31.7, rail_y + labels['VDD'].y - 0.2, x0 + 33.0, supply_y + 0.15)
    draw.vias('Via1', x0 + 32.35, supply_y, columns=2)
    draw.vias('Via1', rail.center().x, supply_y, columns=2)
    draw.rect('Metal1', rail.center().x - 0.45, rail.top - 0.1, rail.center().x + 0.45, supply_y + 0.15)
    return {'pins': pins, 'supply_y': supply_y, 'supply_x': x0 + 33.0, 'well_top': tie_y + TIE_H + 0.3}


def pin_stack(draw, point, line_y, width=0.26):
    """Lift a Metal1 pin onto the Metal4 line at line_y through a Metal2 stub and a Metal3 pad."""
    x, y = round(point.x / 0.005) * 0.005, round(point.y / 0.005) * 0.005
    low, high = min(y, line_y) - 0.145, max(y, line_y) + 0.145
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    draw.vias('Via1', x, y)
    draw.rect('Metal2', x - width / 2, low, x + width / 2, high)
    draw.vias('Via2', x, line_y)
    draw.rect('Metal3', x - 0.2, line_y - 0.2, x + 0.2, line_y + 0.2)
    draw.vias('Via3', x, line_y)


def via_field(draw, layer, box, pitch=0.48, margin=0.15):
    """Fill a box with vias of one layer on a pitch that keeps the array rule."""
    columns = int((box.width() - 2 * margin - 0.19) / pitch) + 1
    rows = int((box.height() - 2 * margin - 0.19) / pitch) + 1
    draw.vias(layer, box.center().x, box.center().y, columns, rows, pitch=pitch)


def strap(draw, box, layers):
    """A supply strap on several metals with vias between them."""
    for layer in layers:
        draw.rect(layer, box.left, box.bottom, box.right, box.top)
    for lower, upper in zip(layers, layers[1:]):
        via_field(draw, VIAS[METALS.index(lower)], box)


def column(draw, x, y1, y2, taps, width=0.6):
    """A Metal3 line from y1 to y2 with a Via2 at each Metal2 crossing in taps."""
    low, high = min([y1, y2] + list(taps)), max([y1, y2] + list(taps))
    draw.rect('Metal3', x - width / 2, low - 0.5, x + width / 2, high + 0.5)
    for y in taps:
        draw.vias('Via2', x, y)


def landing(draw, net, x, y, side):
    """A 2.2 um square port landing on Metal4 at the cell's edge, labelled; side -1 left, +1 right."""
    box = draw.rect('Metal4', x, y - 1.1, x + side * 2.2, y + 1.1)
    draw.label('Metal4', net, box.center())
    return box


def build(draw):
    """Place every block, then wire them; return the cell's width and height."""
    # Place the control row on the right and the bias-good row and rppd units on the left, above the vss strap
    control = draw_control(draw, CONTROL_X, CONTROL_RAIL, CONTROL_Y)
    sense = draw_array(draw, SENSE, MIRROR_X, SENSE_Y)
    tie = sense['ties'][0]
    resistors = draw_resistors(draw, RES_X, tie.center().y + 0.93)

    # Stack the mirror above the rppd units and the pair above the control row
    mirror = draw_array(draw, MIRROR, MIRROR_X, resistors['box'].top + 0.45)
    pair = draw_array(draw, PAIR, PAIR_X, control['well_top'] + 0.45)
    width = round(pair['box'].right + 0.56, 2)
    height = round(max(pair['box'].top, mirror['box'].top + 0.24) + 0.5 + STRAP_H, 2)

    # Draw the vss strap over a substrate tie along the bottom edge and the vdd strap along the top
    draw.place('ptap1', {'w': f'{width - 1.0:.2f}u', 'l': f'{TIE_H}u'}, 0.5, 0.9)
    strap(draw, db.DBox(0.3, 0.3, width - 0.3, STRAP_H), ['Metal1', 'Metal2'])
    strap(draw, db.DBox(0.0, 0.0, width, STRAP_H), ['Metal2', 'Metal3', 'Metal4'])
    strap(draw, db.DBox(0.0, height - STRAP_H, width, height), ['Metal3', 'Metal4'])
    draw.rect('Metal1', PAIR_X, STRAP_H - 0.1, width - 0.3, CONTROL_RAIL + 0.22)
    draw.label('Metal4', 'vss', db.DPoint(width / 2, STRAP_H / 2))
    draw.label('Metal4', 'vdd', db.DPoint(width / 2, height - STRAP_H / 2))

    # Join the bias-good row's tie and the rppd vss line to the strap
    for x in (1.5, 24.5):
        draw.rect('Metal1', x - 0.5, STRAP_H - 0.1, x + 0.5, tie.bottom + 0.1)
    vss = resistors['vss']
    draw.rect('Metal1', vss.left - 1.5, vss.bottom, vss.left + 0.2, vss.top)

    # Lift the control row's pins onto its Metal4 lines, and run each line to where its net arrives
    reach = {'compare': [SENSE_COLUMNS['compare']], 'ibias': [MIRROR_COLUMNS['ibias']],
             'sense': [MIRROR_COLUMNS['sense']], 'start': [MIRROR_COLUMNS['start']], 'en_b': [],
             'pgate': [PAIR_COLUMNS['pgate']], 'ngate': [PAIR_COLUMNS['ngate']], 'en': [width - 0.2]}
    spans = {}
    for net, points in control['pins'].items():
        if net == 'bias_ok':
            continue
        for point in points:
            pin_stack(draw, point, CONTROL_LINES[net])
        xs = [point.x for point in points] + reach[net]
        y = CONTROL_LINES[net]
        spans[net] = draw.rect('Metal4', min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)

    # Land en and bias_ok on the right edge
    en_port = landing(draw, 'en', width, CONTROL_LINES['en'], -1)
    ok_port = landing(draw, 'bias_ok', width, en_port.top + 1.6, -1)
    pin_stack(draw, control['pins']['bias_ok'][0], ok_port.center().y)

    # Collect the mirror's vdd tracks and ties into the top strap, and feed the control row's supply line
    tracks = mirror['tracks']
    ties = [box.center().y for box in mirror['ties']]
    for x in MIRROR_COLUMNS['vdd']:
        column(draw, x, min(ties), height - STRAP_H + 0.8, tracks['vdd'])
        for y in ties:
            draw.stack(x, y, 'Metal1', 'Metal3')
    supply_x, supply_y = MIRROR_COLUMNS['vdd'][-1], control['supply_y']
    column(draw, supply_x, supply_y, min(ties), [supply_y])
    draw.rect('Metal2', supply_x - 0.3, supply_y - 0.2, control['supply_x'], supply_y + 0.2)

    # Collect the mirror's drain tracks and gate bars, and take ibias, sense and start down to the control row
    for net in ('ibias', 'sense', 'start'):
        taps = tracks[net] + ([sense['bars'][0][0]] if net == 'sense' else [])
        column(draw, MIRROR_COLUMNS[net], CONTROL_LINES[net], max(tracks[net]), taps)
        draw.vias('Via3', MIRROR_COLUMNS[net], CONTROL_LINES[net])
    column(draw, MIRROR_COLUMNS['idet'], min(tracks['idet']), max(tracks['idet']), tracks['idet'])
    column(draw, MIRROR_COLUMNS['ngate'], min(tracks['ngate']), max(tracks['ngate']), tracks['ngate'])
    bars = [bar[0] for bar in mirror['bars']]
    column(draw, MIRROR_COLUMNS['pgate'], min(bars), max(bars), bars)

    # Land ibias and idet on the left edge
    for net, y in (('ibias', tracks['ibias'][1]), ('idet', max(tracks['idet']))):
        landing(draw, net, 0.0, y, 1)
        draw.rect('Metal4', 0.0, y - 0.3, MIRROR_COLUMNS[net] + 0.3, y + 0.3)
        draw.vias('Via3', MIRROR_COLUMNS[net], y)

    # Take the bias-good row's vss to the strap and compare down to its line
    tracks = sense['tracks']
    column(draw, SENSE_COLUMNS['vss'], STRAP_H / 2, tracks['vss'][0], tracks['vss'])
    column(draw, SENSE_COLUMNS['compare'], CONTROL_LINES['compare'], tracks['compare'][0], tracks['compare'])
    draw.vias('Via3', SENSE_COLUMNS['compare'], CONTROL_LINES['compare'])

    # Join the compare end of Rcompare's string to the compare line, and its vdd end to the mirror's tie
    end = resistors['compare'].center()
    draw.vias('Via1', end.x, end.y)
    draw.rect('Metal2', end.x - 0.15, end.y - 0.15, RES_EXIT + 0.15, end.y + 0.15)
    column(draw, RES_EXIT, CONTROL_LINES['compare'], end.y, [end.y], width=0.3)
    draw.vias('Via3', RES_EXIT, CONTROL_LINES['compare'])
    head = resistors['vdd']
    draw.rect('Metal1', head.left, head.top, head.right, min(box.bottom for box in mirror['ties']) + 0.1)

    # Take degen from the Rdegen line to the pair's source tracks
    tracks = pair['tracks']
    degen_y, degen_right = resistors['degen']
    draw.stack(degen_right - 0.3, degen_y, 'Metal1', 'Metal4')
    draw.rect('Metal4', degen_right - 0.6, degen_y - 0.4, PAIR_COLUMNS['degen'] + 0.3, degen_y + 0.4)
    column(draw, PAIR_COLUMNS['degen'], degen_y, max(tracks['degen']), tracks['degen'])
    draw.vias('Via3', PAIR_COLUMNS['degen'], degen_y, rows=2)

    # Collect the pair's pgate tracks and ngate bars, down to the control row and across to the mirror
    bars = [bar[0] for bar in pair['bars']]
    column(draw, PAIR_COLUMNS['pgate'], CONTROL_LINES['pgate'], max(tracks['pgate']), tracks['pgate'])
    column(draw, PAIR_COLUMNS['ngate'], CONTROL_LINES['ngate'], max(bars), bars)
    for net in ('pgate', 'ngate'):
        y = CROSSING_Y[net]
        draw.rect('Metal4', MIRROR_COLUMNS[net] - 0.3, y - 0.4, PAIR_COLUMNS[net] + 0.3, y + 0.4)
        draw.vias('Via3', MIRROR_COLUMNS[net], y, rows=2)
        draw.vias('Via3', PAIR_COLUMNS[net], y, rows=2)
        draw.vias('Via3', PAIR_COLUMNS[net], CONTROL_LINES[net])

    # Collect the pair's vss tracks and ties into the bottom strap
    ties = [box.center().y for box in pair['ties']]
    for x in PAIR_COLUMNS['vss']:
        column(draw, x, STRAP_H / 2, max(ties), tracks['vss'])
        for y in ties:
            draw.stack(x, y, 'Metal1', 'Metal3')

    # Name the inner nets on their lines
    for net in ('compare', 'sense', 'start', 'en_b', 'ngate', 'pgate'):
        draw.label('Metal4', net, spans[net].center())
    draw.label('Metal4', 'degen', db.DPoint(degen_right + 3.5, degen_y))
    return width, height


def main():
    parser = argparse.ArgumentParser(description='Draw bias_cgm with the kit PCells')
    parser.add_argument('gds')
    parser.add_argument('--png', help='also write a picture of the cell')
    args = parser.parse_args()
    draw = Drawing()

    print('bias_cgm: placing the arrays, the rppd units and the control row, and wiring them')
    width, height = build(draw)
    draw.top.shapes(draw.index['Text']).insert(db.DText('drawn by layout/bias_cgm.py', db.DTrans(1.0, 1.4)))

    # Report size and the measured margins
    box = draw.top.dbbox()
    print(f'bias_cgm: cell {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.0f} um2')
    failed = abs(box.width() - width) > 0.01 or abs(box.height() - height) > 0.01
    if failed:
        print(f'bias_cgm: error: shapes reach beyond the {width:.2f} x {height:.2f} um frame', file=sys.stderr)
    activ, psd, well = draw.region('Activ'), draw.region('pSD'), draw.region('NWell')
    limit = common.TIE_REACH
    for rule, devices, ties, name in (
            ('LU.b', (activ - psd) - well, (activ & psd) - well, 'N+ point outside the well from a substrate tie'),
            ('LU.a', (activ & psd) & well, (activ - psd) & well, 'P+ point in a well from a well tie')):
        reach, where = common.tie_reach(draw, devices, ties, step=0.1)
        failed |= reach > limit
        print(f'bias_cgm: {rule}, farthest {name} {reach:.2f} um at ({where[0]:.2f}, {where[1]:.2f}),'
              f' rule {limit:.0f} um, margin {limit - reach:.2f} um')
    for layer, width, run, rule, lines, least in common.wide_spaces(draw, common.wide_rules(METALS)):
        name = f'{layer} wider than {width} um, run above {run} um'
        if not lines:
            print(f'bias_cgm: {name}: no such line drawn, rule {rule} um')
        elif least is None:
            print(f'bias_cgm: {name}: {lines} lines, no neighbour within {common.WIDE_REACH:g} um,'
                  f' rule {rule} um')
        else:
            failed |= least < rule
            print(f'bias_cgm: {name}: {lines} lines, least space {least:.3f} um, rule {rule} um,'
                  f' margin {least - rule:.3f} um')
    upper = sum(draw.region(layer).area() for layer in ('Metal5', 'TopMetal1', 'TopMetal2'))
    failed |= upper > 0
    print(f'bias_cgm: Metal5 and above, {upper * draw.layout.dbu ** 2:.2f} um2 drawn, none allowed')

    # Write the layout and the picture
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    draw.layout.write(args.gds)
    print(f'bias_cgm: wrote {args.gds}')
    if args.png:
        common.write_png(draw, args.png, STYLES, labels=('Metal4',), width=1200, pad=20, text_size=1.0,
                         hollow_width=2)
        print(f'bias_cgm: wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)')
    if failed:
        print('bias_cgm: error: a measured margin is negative', file=sys.stderr)
        sys.exit(1)


if __name__ == '__main__':
    main()
