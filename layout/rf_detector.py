# rf_detector layout
import argparse
import os
import sys

PYCELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/python')
sys.path += [PYCELLS, os.path.join(PYCELLS, 'pycell4klayout-api/source/python')]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

import common  # noqa: E402

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0),
    'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0),
    'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0), 'TopMetal2': (134, 0),
    'MIM': (36, 0), 'Text': (63, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']
VIAS = ['Via1', 'Via2', 'Via3', 'Via4']

# Picture, capacitor plates as outlines over filled devices and wiring
STYLES = [('pSD', 0xc8c800, 2), ('Activ', 0x2ca02c, 0), ('GatPoly', 0xd62728, 0), ('Metal1', 0x1f77b4, 5),
          ('Metal2', 0x9467bd, 9), ('Metal3', 0x17becf, 10), ('Metal4', 0xff7f0e, 10),
          ('Metal5', 0x8c564b, 1), ('MIM', 0x555555, 1), ('TopMetal1', 0xe377c2, 1), ('Text', 0x000000, 1)]

# Quad: four units of 4 x 5 um a device, each row read left to right
UNIT = {'w': '20u', 'l': '0.3u', 'ng': '4'}
QUAD_DUMMY = {'w': '10u', 'l': '0.3u', 'ng': '2'}
QUAD_ROWS = ['ABCDDCBA', 'CDABBADC']
QUAD_GATE = {'A': 'gate', 'B': 'vb', 'C': 'vb', 'D': 'vb'}
QUAD_SOURCE = {'A': 'det_p', 'B': 'det_p', 'C': 'det_n', 'D': 'det_n'}
UNIT_GAP = 0.38
ROW_GAP = 1.3

TAIL = {'w': '4u', 'l': '1u', 'ng': '1'}
SWITCH = {'w': '4u', 'l': '0.13u', 'ng': '1'}
DIVIDER_SWITCH = {'w': '2u', 'l': '0.13u', 'ng': '1'}
TAIL_ROW = [('dummy', TAIL), ('M5', TAIL), ('M7', TAIL), ('M6', TAIL), ('dummy', TAIL),
            ('M9', SWITCH), ('M10', SWITCH), ('M8', SWITCH), ('M11', DIVIDER_SWITCH)]
TAIL_GAP = 0.5

CAPS = [('C1', 36.5), ('C2', 36.5), ('C3', 25.8), ('C4', 25.8)]
CAP_GAP = 3.4
RESISTORS = [('R2', 127.0, 1.0), ('R1', 104.0, 2.6), ('R3', 38.0, 4.2)]

QUAD_Y = 7.2
TAIL_X = 92.0
TAIL_Y = 6.5
RAIL_Y = 4.5
VB_TAB_Y = 9.0
DET_TAB_Y = 14.0


class Drawing(common.Drawing):
    def __init__(self):
        super().__init__('rf_detector', LAYERS)

    def vias(self, layer, x, y, columns=2, rows=2, size=0.19, pitch=0.41):
        for i in range(columns):
            for j in range(rows):
                cx = x + (i - (columns - 1) / 2) * pitch
                cy = y + (j - (rows - 1) / 2) * pitch
                self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def stack(self, x, y, bottom, top, columns=2, rows=2, pad=0.35):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.rect(METALS[level], x - pad, y - pad, x + pad, y + pad)
        for level in range(low, high):
            self.vias(VIAS[level], x, y, columns, rows)


def gate_bar(draw, fingers, side, edge):
    """Join poly fingers beyond an active edge (side +1 above, -1 below) and contact them."""
    centres = [f.center().x for f in fingers]
    left = min(min(f.left for f in fingers), centres[0] - 0.15)
    right = max(max(f.right for f in fingers), centres[-1] + 0.15)
    draw.rect('GatPoly', left, edge + side * 0.10, right, edge + side * 0.56)
    for x in centres:
        draw.rect('Cont', x - 0.08, edge + side * 0.33, x + 0.08, edge + side * 0.49)


def strip_via(draw, strip, y, rows=2):
    """Land a source or drain strip on the Metal2 track at y through a widened pad."""
    x = strip.center().x
    half = 0.145 + 0.205 * (rows - 1)
    draw.rect('Metal1', x - 0.145, y - half, x + 0.145, y + half)
    draw.vias('Via1', x, y, columns=1, rows=rows)


def top_plate_tab(draw, cap, side, y):
    """Bring a top plate out into the gap on one side (+1 right, -1 left), down to Metal3."""
    plate, top = cap['plate'], cap['top']
    x = plate.right + 1.1 if side > 0 else plate.left - 1.1
    inner = top.right - 1.0 if side > 0 else top.left + 1.0
    draw.rect('TopMetal1', inner, y - 0.82, x + side * 0.63, y + 0.82)
    draw.rect('TopVia1', x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    draw.rect('Metal5', x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    draw.vias('Via4', x, y)
    draw.stack(x, y, 'Metal3', 'Metal4')
    return x


def draw_caps(draw):
    """Place the MIM capacitors in one row with their tops aligned."""
    caps, x = {}, 0.0
    tallest = max(side for _, side in CAPS)
    for name, side in CAPS:
        placed = draw.place('cmim', {'w': f'{side}u', 'l': f'{side}u'}, x + 0.6, tallest - side + 0.6)
        caps[name] = {'plate': draw.boxes(placed, 'Metal5')[0], 'top': draw.boxes(placed, 'TopMetal1')[0]}
        x = caps[name]['plate'].right + CAP_GAP
    return caps


def draw_resistors(draw, x0):
    """Place the rppd strips in lanes under the capacitors, all vb ends at x0."""
    ends = {}
    for name, length, lane in RESISTORS:
        draw.place('rppd', {'w': '0.5u', 'l': f'{length}u', 'b': '0'}, x0, lane + 0.25, 3)
        ends[name] = (db.DPoint(x0 - 0.28, lane), db.DPoint(x0 + length + 0.28, lane))
    return ends


def draw_quad(draw, x0, y0, gate_x, vb_x):
    """Draw the pair and replica as one quad with end dummies, ties, tracks and straps."""
    unit = draw.layout.create_cell('nmos', 'SG13_dev', UNIT)
    dummy = draw.layout.create_cell('nmos', 'SG13_dev', QUAD_DUMMY)
    activ = draw.index['Activ']
    unit_width, height = unit.dbbox_per_layer(activ).width(), unit.dbbox_per_layer(activ).height()
    dummy_width = dummy.dbbox_per_layer(activ).width()
    pitch = unit_width + UNIT_GAP
    first = x0 + dummy_width + UNIT_GAP
    last_end = first + (len(QUAD_ROWS[0]) - 1) * pitch + unit_width
    right_dummy = last_end + UNIT_GAP
    end = right_dummy + dummy_width

    rows = [y0 + height + ROW_GAP, y0]
    ties = [rows[0] + height + 1.15, y0 - 1.95]
    channel = (y0 + height + 0.25, rows[0] - 0.25)
    vb_tracks = [(rows[0] + height + 0.25, rows[0] + height + 0.85), (y0 - 0.85, y0 - 0.25)]
    straps = {'vb': vb_x}
    straps.update({net: end + 0.9 + 1.2 * i for i, net in enumerate(('vdd', 'det_n', 'det_p'))})

    # Order the tracks so that vdd lies next to the gate channel in both rows
    tracks = [
        {'vdd': rows[0] + 1.05, 'det_n': rows[0] + 2.65, 'det_p': rows[0] + 4.25},
        {'det_p': y0 + 0.75, 'det_n': y0 + 2.35, 'vdd': y0 + 3.95},
    ]
    gate_end = first
    for row, pattern in enumerate(QUAD_ROWS):
        y = rows[row]
        inward = -1 if row == 0 else 1
        inner = y if row == 0 else y + height
        outer = y + height if row == 0 else y

        # Place the units, drains on vdd, and land every strip on its track
        for column, device in enumerate(pattern):
            placed = draw.place('nmos', UNIT, first + column * pitch, y)
            for index, strip in enumerate(draw.boxes(placed, 'Metal1')):
                strip_via(draw, strip, tracks[row]['vdd' if index % 2 == 0 else QUAD_SOURCE[device]])
            fingers = draw.boxes(placed, 'GatPoly')
            if QUAD_GATE[device] == 'gate':
                gate_bar(draw, fingers, inward, inner)
                gate_end = max(gate_end, fingers[-1].right)
            else:
                gate_bar(draw, fingers, -inward, outer)

        # Short each end dummy to the tie beyond its outer edge
        for x in (x0, right_dummy):
            placed = draw.place('nmos', QUAD_DUMMY, x, y)
            strips = draw.boxes(placed, 'Metal1')
            gate_bar(draw, draw.boxes(placed, 'GatPoly'), -inward, outer)
            draw.rect('Metal1', strips[0].left, inner, strips[-1].right, ties[row] + 0.4)

        # Draw the Metal2 tracks out to their straps
        for net, centre in tracks[row].items():
            draw.rect('Metal2', first, centre - 0.4, straps[net] + 0.3, centre + 0.4)
            draw.vias('Via2', straps[net], centre, columns=1, rows=2)

        # Draw the vb track over the outer bars and lift it over the dummy to its strap
        low, high = vb_tracks[row]
        draw.rect('Metal1', first, low, last_end, high)
        draw.rect('Metal2', vb_x - 0.3, low, first + 1.35, high)
        draw.vias('Via1', first + 0.9, (low + high) / 2, columns=2, rows=1)
        draw.vias('Via2', vb_x, (low + high) / 2, columns=1, rows=1)

    # Join the right dummies across the row gap, so one plate ties both rows
    draw.rect('Metal1', right_dummy + 0.07, y0 + height - 0.01, end - 0.07, rows[0] + 0.01)

    # Draw the gate channel from the capacitor gap to the last RF unit
    draw.rect('Metal1', gate_x - 0.35, channel[0], gate_end, channel[1])

    # Place the tie above; the one below is shared with the tail row
    draw.place('ptap1', {'w': f'{end - x0:.2f}u', 'l': '0.8u'}, x0, ties[0])

    return {'channel': channel, 'tracks': tracks, 'vb_top': vb_tracks[0][1], 'straps': straps,
            'first': first, 'end': end, 'tie_low': ties[1]}


def draw_tails(draw, x0, y0, tie_y):
    """Draw the tail row with end dummies and the foot switches beside it."""
    height = 4.0
    tracks = {'det_n': y0 + 0.4, 'det_p': y0 + 1.2, 'foot_p': y0 + 2.0, 'foot_ref': y0 + 2.8, 'foot_n': y0 + 3.6}
    devices, left = {}, x0
    for name, params in TAIL_ROW:
        placed = draw.place('nmos', params, left, y0 + height - float(params['w'].rstrip('u')))
        devices.setdefault(name, []).append({
            'strips': draw.boxes(placed, 'Metal1'), 'fingers': draw.boxes(placed, 'GatPoly')})
        end = draw.boxes(placed, 'Activ')[-1].right
        left = end + TAIL_GAP
    top = y0 + height
    tie_centre = tie_y + 0.4

    # Short the dummies to the tie below
    for dummy in devices['dummy']:
        gate_bar(draw, dummy['fingers'], 1, top)
        draw.rect('Metal1', dummy['strips'][0].left, tie_centre, dummy['strips'][-1].right, top + 0.56)

    # Join the tail gates and the M7 drain on one bar (idet)
    m5, m7, m6 = (devices[name][0] for name in ('M5', 'M7', 'M6'))
    centre = m7['fingers'][0].center().x
    draw.rect('GatPoly', m5['fingers'][0].left, top + 0.10, m6['fingers'][0].right, top + 0.56)
    for x in (centre - 0.24, centre + 0.24):
        draw.rect('Cont', x - 0.08, top + 0.33, x + 0.08, top + 0.49)
    drain = m7['strips'][1]
    idet = draw.rect('Metal1', centre - 0.4, top + 0.26, drain.right, top + 0.56)
    draw.rect('Metal1', drain.left, top - 0.1, drain.right, top + 0.3)

    # Land the tail strips, M5 and M6 mirrored
    strip_via(draw, m5['strips'][0], tracks['det_p'], rows=1)
    strip_via(draw, m5['strips'][1], tracks['foot_p'], rows=1)
    strip_via(draw, m7['strips'][0], tracks['foot_ref'], rows=1)
    strip_via(draw, m6['strips'][0], tracks['foot_n'], rows=1)
    strip_via(draw, m6['strips'][1], tracks['det_n'], rows=1)

    # Join the switch gates on one en bar, drains up to the feet, sources down to the tie
    switches = [devices[name][0] for name in ('M9', 'M10', 'M8', 'M11')]
    gate_bar(draw, [s['fingers'][0] for s in switches], 1, top)
    en = draw.rect('Metal1', switches[0]['strips'][0].left, top + 0.26, switches[-1]['strips'][1].right, top + 0.56)
    for switch, net in zip(switches, ('foot_n', 'foot_ref', 'foot_p')):
        strip_via(draw, switch['strips'][0], tracks[net], rows=1)
    for switch in switches:
        source = switch['strips'][1]
        draw.rect('Metal1', source.left, tie_centre, source.right, source.bottom + 0.1)

    # Draw the foot tracks
    feet = {}
    for net, tail, switch in (('foot_p', m5['strips'][1], switches[2]), ('foot_ref', m7['strips'][0], switches[1]),
                              ('foot_n', m6['strips'][0], switches[0])):
        y = tracks[net]
        feet[net] = draw.rect('Metal2', tail.center().x - 0.2, y - 0.18, switch['strips'][0].center().x + 0.2, y + 0.18)

    return {'tracks': tracks, 'end': end, 'idet': idet, 'en': en, 'feet': feet,
            'divider': switches[3]['strips'][0], 'det_p': m5['strips'][0], 'det_n': m6['strips'][1]}


def route(draw, caps, ends, quad, tails):
    """Wire the nets between the capacitors, resistors, quad and tail row."""
    c1, c2, c3, c4 = (caps[name] for name in ('C1', 'C2', 'C3', 'C4'))
    straps, labels = quad['straps'], {}

    # Route gate: C1 top plate, the channel and the R3 end, all in the C1 to C2 gap
    gate_y = sum(quad['channel']) / 2
    gate_x = top_plate_tab(draw, c1, 1, gate_y)
    draw.stack(gate_x, gate_y, 'Metal1', 'Metal3')
    r3 = ends['R3'][1]
    draw.rect('Metal1', gate_x - 0.15, r3.y - 0.23, r3.x + 0.15, r3.y + 0.23)
    draw.rect('Metal1', gate_x - 0.15, r3.y - 0.23, gate_x + 0.15, quad['channel'][0])
    labels['gate'] = ('Metal1', db.DPoint((gate_x + quad['first']) / 2, gate_y))

    # Route vb: the resistor ends, C2 top plate and the quad strap
    vb_left = ends['R1'][0]
    draw.rect('Metal1', vb_left.x - 0.15, ends['R2'][0].y - 0.23, vb_left.x + 0.15, ends['R3'][0].y + 0.23)
    draw.stack(vb_left.x, vb_left.y, 'Metal1', 'Metal3')
    draw.rect('Metal3', vb_left.x, vb_left.y - 0.3, straps['vb'] + 0.3, vb_left.y + 0.3)
    vb_x = top_plate_tab(draw, c2, -1, VB_TAB_Y)
    draw.rect('Metal3', vb_x, VB_TAB_Y - 0.35, straps['vb'] + 0.3, VB_TAB_Y + 0.35)
    draw.rect('Metal3', straps['vb'] - 0.3, vb_left.y - 0.3, straps['vb'] + 0.3, quad['vb_top'])
    labels['vb'] = ('Metal3', db.DPoint(straps['vb'], VB_TAB_Y + 2.0))

    # Route vdd: quad strap down to the rail and along to R1
    r1 = ends['R1'][1]
    draw.rect('Metal3', straps['vdd'] - 0.3, RAIL_Y - 0.3, straps['vdd'] + 0.3, quad['tracks'][0]['vdd'] + 0.4)
    draw.vias('Via2', straps['vdd'], RAIL_Y, columns=1, rows=1)
    vdd = draw.rect('Metal2', straps['vdd'] - 0.3, RAIL_Y - 0.2, r1.x + 0.2, RAIL_Y + 0.2)
    draw.stack(r1.x, RAIL_Y, 'Metal1', 'Metal2', columns=1, rows=1, pad=0.2)
    draw.rect('Metal1', r1.x - 0.15, r1.y - 0.23, r1.x + 0.15, RAIL_Y)
    labels['vdd'] = ('Metal2', vdd.center())

    # Route det_p and det_n: quad straps to the tails and the C3 and C4 top plates
    stops = {'det_p': tails['det_p'].center().x + 0.2}
    for net, cap in (('det_p', c3), ('det_n', c4)):
        y = tails['tracks'][net]
        draw.rect('Metal3', straps[net] - 0.3, y - 0.3, straps[net] + 0.3, quad['tracks'][0][net] + 0.4)

        # Skip the via where the line runs into the lower row's own track
        if abs(y - quad['tracks'][1][net]) > 0.6:
            draw.vias('Via2', straps[net], y, columns=1, rows=1)
        x = top_plate_tab(draw, cap, -1, DET_TAB_Y)
        draw.rect('Metal3', x - 0.35, y - 0.3, x + 0.35, DET_TAB_Y)
        draw.vias('Via2', x, y, columns=1, rows=1)
        draw.rect('Metal2', straps[net] - 0.3, y - 0.18, stops.get(net, x + 0.35), y + 0.18)
        labels[net] = ('Metal2', db.DPoint((straps['det_p'] + x) / 2, y))

    # Route divider: M11 drain down to the rail and along to R2
    r2 = ends['R2'][1]
    divider = tails['divider'].center()
    strip_via(draw, tails['divider'], divider.y, rows=1)
    draw.rect('Metal2', divider.x - 0.2, divider.y - 0.2, divider.x + 0.2, divider.y + 0.2)
    draw.vias('Via2', divider.x, divider.y, columns=1, rows=1)
    draw.rect('Metal3', divider.x - 0.2, RAIL_Y - 0.2, divider.x + 0.2, divider.y + 0.2)
    draw.vias('Via2', divider.x, RAIL_Y, columns=1, rows=1)
    line = draw.rect('Metal2', divider.x - 0.2, RAIL_Y - 0.2, r2.x + 0.2, RAIL_Y + 0.2)
    draw.stack(r2.x, RAIL_Y, 'Metal1', 'Metal2', columns=1, rows=1, pad=0.2)
    draw.rect('Metal1', r2.x - 0.15, r2.y - 0.23, r2.x + 0.15, RAIL_Y)
    labels['divider'] = ('Metal2', line.center())

    # Join the vss bottom plates on Metal5 and take C2 down to the substrate tie
    for left, right in ((c2, c3), (c3, c4)):
        draw.rect('Metal5', left['plate'].right - 0.1, left['plate'].top - 2.0, right['plate'].left + 0.1,
                  left['plate'].top)
    vss = db.DPoint((quad['first'] + quad['end']) / 2, quad['tie_low'] + 0.4)
    draw.vias('Via4', vss.x, c2['plate'].bottom + 0.3, columns=2, rows=1)
    draw.rect('Metal4', vss.x - 0.35, c2['plate'].bottom, vss.x + 0.35, vss.y + 0.35)
    draw.stack(vss.x, vss.y, 'Metal1', 'Metal4')
    labels['vss'] = ('Metal1', vss + db.DVector(3.0, 0))

    labels['rf'] = ('Metal5', c1['plate'].center())
    labels['idet'] = ('Metal1', tails['idet'].center())
    labels['en'] = ('Metal1', tails['en'].center())
    for net, line in tails['feet'].items():
        labels[net] = ('Metal2', line.center())
    return labels


def main():
    parser = argparse.ArgumentParser(description='Draw rf_detector with the kit PCells')
    parser.add_argument('gds')
    parser.add_argument('--png', help='also write a picture of the cell')
    args = parser.parse_args()
    draw = Drawing()

    print('rf_detector: placing capacitors and rppd lanes')
    caps = draw_caps(draw)
    ends = draw_resistors(draw, 1.0)

    print('rf_detector: drawing the common-centroid quad')
    c1, c2 = caps['C1']['plate'], caps['C2']['plate']
    quad = draw_quad(draw, c2.left + 1.4, QUAD_Y, c1.right + 1.1, c2.left + 0.5)

    print('rf_detector: drawing the tail row and foot switches')
    tails = draw_tails(draw, TAIL_X, TAIL_Y, quad['tie_low'])
    draw.place('ptap1', {'w': f"{tails['end'] - c2.left - 1.4:.2f}u", 'l': '0.8u'}, c2.left + 1.4, quad['tie_low'])

    print('rf_detector: routing and labelling')
    labels = route(draw, caps, ends, quad, tails)
    for net, (layer, point) in labels.items():
        draw.label(layer, net, point)
    draw.top.shapes(draw.index['Text']).insert(db.DText('drawn by layout/rf_detector.py', db.DTrans(1.5, 35.5)))

    # Report size and the two measured margins
    box = draw.top.dbbox()
    print(f'rf_detector: cell {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.0f} um2')
    activ, psd = draw.region('Activ'), draw.region('pSD')
    limit = common.TIE_REACH
    reach, where = common.tie_reach(draw, activ - psd, activ & psd, step=0.05)
    failed = reach > limit
    print(f'rf_detector: farthest N+ point from a substrate tie {reach:.2f} um at ({where[0]:.2f}, {where[1]:.2f}),'
          f' rule {limit:.0f} um, margin {limit - reach:.2f} um')
    rules = common.wide_rules(METALS + ['TopMetal2'])
    for layer, width, run, rule, lines, least in common.wide_spaces(draw, rules):
        name = f'{layer} wider than {width} um, run above {run} um'
        if not lines:
            print(f'rf_detector: {name}: no such line drawn, rule {rule} um')
        elif least is None:
            print(f'rf_detector: {name}: {lines} lines, no neighbour within {common.WIDE_REACH:g} um,'
                  f' rule {rule} um')
        else:
            failed |= least < rule
            print(f'rf_detector: {name}: {lines} lines, least space {least:.3f} um, rule {rule} um,'
                  f' margin {least - rule:.3f} um')

    # Write the layout and the picture
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    draw.layout.write(args.gds)
    print(f'rf_detector: wrote {args.gds}')
    if args.png:
        common.write_png(draw, args.png, STYLES, top_only=('Text',), width=1600, height=460, text_size=1.2,
                         hollow_width=2, stamp=False)
        print(f'rf_detector: wrote {args.png}')
    if failed:
        print('rf_detector: error: a measured margin is negative', file=sys.stderr)
        sys.exit(1)


if __name__ == '__main__':
    main()
