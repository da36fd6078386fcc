# test_switch layout
import argparse
import os
import sys

import numpy

PYCELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/python')
sys.path += [PYCELLS, os.path.join(PYCELLS, 'pycell4klayout-api/source/python')]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

import common  # noqa: E402

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'NWell': (31, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0),
    'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0),
    'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0), 'TopVia2': (133, 0), 'TopMetal2': (134, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4']
VIAS = ['Via1', 'Via2', 'Via3']
ABOVE = ['Via4', 'Metal5', 'TopVia1', 'TopMetal1', 'TopVia2', 'TopMetal2']

# Picture, lower layers first, so the wiring is painted over the devices
STYLES = [('NWell', 0xbcbd22, 2), ('pSD', 0xc8c800, 1), ('Activ', 0x2ca02c, 0), ('GatPoly', 0xd62728, 0),
          ('Metal1', 0x1f3f9f, 5), ('Metal2', 0x9467bd, 9), ('Metal3', 0x17becf, 1), ('Metal4', 0xff7f0e, 1)]

# Device sizes from the schematic
SERIES = {'w': '10u', 'l': '0.13u', 'ng': '4'}
SHUNT = {'w': '2u', 'l': '0.13u', 'ng': '1'}
PULL_UP = {'w': '1u', 'l': '0.13u', 'ng': '1'}
PULL_DOWN = {'w': '0.5u', 'l': '0.13u', 'ng': '1'}

# Outline, straps and landings
WIDTH, HEIGHT = 8.2, 7.9
STRAP = 2.0
LANDING_LOW, LANDING_HIGH = 2.4, 5.4
A_RIGHT, B_LEFT = 2.95, 5.7
ON_RIGHT, ON_LOW = 2.9, 5.7
VDD_LEFT = 3.3

# Device rows
ROW_Y = 2.6
SERIES_X = 3.0
SHUNT_X = 6.8
INVERTER_X = 0.35
PULL_UP_Y = 5.6
TIE_Y = 0.6
NTAP = (3.4, 6.2)

# Metal1 spines, Metal2 lines and the on stack
A_SPINE = (1.45, 2.78)
B_SPINE = (5.72, 6.5)
ON_STACK = (2.41, 7.1)
OFF_LINE = (5.2, 5.45)
VDD_LINE = (6.0, 6.4)


class Drawing(common.Drawing):
    def __init__(self):
        super().__init__('test_switch', LAYERS)

    def vias(self, layer, x, y, columns=2, rows=2, size=0.19, pitch=0.48):
        for i in range(columns):
            for j in range(rows):
                cx = common.snap(x + (i - (columns - 1) / 2) * pitch)
                cy = common.snap(y + (j - (rows - 1) / 2) * pitch)
                self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def stack(self, x, y, bottom, top, columns=2, rows=2, pad=0.4):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.rect(METALS[level], x - pad, y - pad, x + pad, y + pad)
        for level in range(low, high):
            self.vias(VIAS[level], x, y, columns, rows)


def via_field(draw, layer, box, size=0.19, pitch=0.48, margin=0.15):
    """Fill a box with a via array, spaced for arrays of more than three rows and columns."""
    columns = int((box.width() - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((box.height() - 2 * margin - size) / pitch + 1e-6) + 1
    draw.vias(layer, box.center().x, box.center().y, columns, rows, size, pitch)


def gate_bar_top(draw, fingers, edge):
    """Join poly fingers above an active edge and contact them on Metal1."""
    centres = [f.center().x for f in fingers]
    left = min(min(f.left for f in fingers), centres[0] - 0.15)
    right = max(max(f.right for f in fingers), centres[-1] + 0.15)
    draw.rect('GatPoly', left, edge + 0.10, right, edge + 0.56)
    for x in centres:
        draw.rect('Cont', x - 0.08, edge + 0.33, x + 0.08, edge + 0.49)
    return left, right


def draw_series(draw):
    """Draw M1 turned a quarter, a strips to the left spine and b strips to the right, all on Metal1."""
    finger = float(SERIES['w'].rstrip('u')) / int(SERIES['ng'])
    placed = draw.place('nmos', SERIES, SERIES_X + finger, ROW_Y, 1)
    active = draw.boxes(placed, 'Activ')[0]
    strips = sorted(draw.boxes(placed, 'Metal1'), key=lambda b: b.bottom)
    fingers = sorted(draw.boxes(placed, 'GatPoly'), key=lambda b: b.bottom)
    low, high = active.bottom, active.top

    # Draw both spines and run each strip, widened, into its own
    a_spine = draw.rect('Metal1', A_SPINE[0], low, A_SPINE[1], high)
    b_spine = draw.rect('Metal1', B_SPINE[0], low, B_SPINE[1], high)
    for index, strip in enumerate(strips):
        y = strip.center().y
        if index % 2:
            draw.rect('Metal1', A_SPINE[1], y - 0.145, active.right, y + 0.145)
        else:
            draw.rect('Metal1', active.left, y - 0.145, B_SPINE[0], y + 0.145)

    # Join the fingers on a poly bar under the a spine, contacted above the active
    bar = (active.left - 0.46, active.left - 0.10)
    centre = sum(bar) / 2
    contact = active.top + 0.23
    draw.rect('GatPoly', bar[0], fingers[0].bottom, bar[1], contact + 0.23)
    draw.rect('Cont', centre - 0.08, contact, centre + 0.08, contact + 0.16)
    gate = (centre - 0.13, centre + 0.13, contact)
    return {'gate': gate, 'a_spine': a_spine, 'b_spine': b_spine}


def draw_shunt(draw, b_spine):
    """Draw M2 with its drain on the b plate and its source down to the substrate tie."""
    placed = draw.place('nmos', SHUNT, SHUNT_X, ROW_Y)
    active = draw.boxes(placed, 'Activ')[0]
    drain, source = draw.boxes(placed, 'Metal1')

    # Join the drain to the b spine on one Metal1 plate
    plate = draw.rect('Metal1', b_spine.right, active.bottom, drain.center().x + 0.145, active.top)

    # Take the source down to the tie
    draw.rect('Metal1', source.left - 0.07, TIE_Y + 0.4, source.right, active.bottom + 0.2)

    # Contact the gate on a pad above, lifted to the off line
    left, right = gate_bar_top(draw, draw.boxes(placed, 'GatPoly'), active.top)
    gate_x = (left + right) / 2
    draw.rect('Metal1', gate_x - 0.145, active.top + 0.28, gate_x + 0.145, OFF_LINE[1])
    draw.vias('Via1', gate_x, sum(OFF_LINE) / 2, columns=1, rows=1)
    return {'plate': plate, 'gate_x': gate_x}


def draw_inverter(draw):
    """Draw M4 under M3 on one poly line, drains joined on the left, gate contacted above M3."""
    down = draw.place('nmos', PULL_DOWN, INVERTER_X, ROW_Y)
    up = draw.place('pmos', PULL_UP, INVERTER_X, PULL_UP_Y)
    down_active, up_active = draw.boxes(down, 'Activ')[0], draw.boxes(up, 'Activ')[0]
    down_drain, down_source = draw.boxes(down, 'Metal1')
    up_drain, up_source = draw.boxes(up, 'Metal1')
    down_poly, up_poly = draw.boxes(down, 'GatPoly')[0], draw.boxes(up, 'GatPoly')[0]

    # Join the two gates and contact them above the pmos
    draw.rect('GatPoly', down_poly.left, down_poly.top - 0.01, down_poly.right, up_poly.bottom + 0.01)
    centre = up_poly.center().x
    contact = up_active.top + 0.42
    draw.rect('GatPoly', centre - 0.15, up_poly.top - 0.01, centre + 0.15, contact + 0.23)
    draw.rect('Cont', centre - 0.08, contact, centre + 0.08, contact + 0.16)
    draw.rect('Metal1', centre - 0.13, contact, ON_STACK[0], contact + 0.16)

    # Join the drains, and lift them to the off line
    draw.rect('Metal1', down_drain.left, down_drain.bottom, down_drain.right, up_drain.top)
    off_y = sum(OFF_LINE) / 2
    draw.rect('Metal1', down_drain.center().x - 0.145, off_y - 0.2, down_drain.center().x + 0.145, off_y + 0.2)
    draw.vias('Via1', down_drain.center().x, off_y, columns=1, rows=1)

    # Take the nmos source down to the tie
    draw.rect('Metal1', down_source.left, TIE_Y + 0.4, down_source.right + 0.07, down_active.bottom + 0.2)

    # Lift the pmos source to the vdd line
    vdd_y = sum(VDD_LINE) / 2
    x = up_source.center().x
    draw.rect('Metal1', x - 0.145, vdd_y - 0.2, x + 0.145, vdd_y + 0.2)
    draw.vias('Via1', x, vdd_y, columns=1, rows=1)
    return {'drain_x': down_drain.center().x, 'source_x': x, 'up_active': up_active}


def draw_ties(draw):
    """Place the substrate tie under the vss strap and the n-well tie under the vdd strap."""
    placed = draw.place('ptap1', {'w': f'{WIDTH - 0.6:.2f}u', 'l': '0.8u'}, 0.3, TIE_Y)
    ptap_metal = draw.boxes(placed, 'Metal1')[0]
    nplaced = draw.place('ntap1', {'w': '1u', 'l': '1u'}, *NTAP)
    ntap_metal = draw.boxes(nplaced, 'Metal1')[0]
    return ptap_metal, ntap_metal


def route(draw, series, shunt, inverter, ptap_metal, ntap_metal):
    """Draw the straps, landings, lines and well, and return the labels."""
    labels = {}

    # Draw the vss strap and stitch the substrate tie to it
    draw.rect('Metal3', 0, 0, WIDTH, STRAP)
    y = ptap_metal.center().y
    for x in numpy.arange(0.9, WIDTH - 0.6, 1.3):
        draw.rect('Metal2', x - 0.35, y - 0.22, x + 0.35, y + 0.22)
        draw.vias('Via1', x, y, columns=2, rows=1)
        draw.vias('Via2', x, y, columns=2, rows=1)
    labels['vss'] = ('Metal3', db.DPoint(WIDTH / 2, STRAP / 2))

    # Draw the a and b landings on Metal3 and Metal4, each tied down to its Metal1 spine
    a_land = db.DBox(0, LANDING_LOW, A_RIGHT, LANDING_HIGH)
    b_land = db.DBox(B_LEFT, LANDING_LOW, WIDTH, LANDING_HIGH)
    for box in (a_land, b_land):
        draw.rect('Metal3', box.left, box.bottom, box.right, box.top)
        draw.rect('Metal4', box.left, box.bottom, box.right, box.top)
        via_field(draw, 'Via3', box)
    plate = shunt['plate']
    for spine in (series['a_spine'], db.DBox(series['b_spine'].left, plate.bottom, plate.right, plate.top)):
        draw.rect('Metal2', spine.left, spine.bottom, spine.right, spine.top)
        via_field(draw, 'Via1', spine, margin=0.07)
        via_field(draw, 'Via2', spine, margin=0.07)
    labels['a'] = ('Metal4', db.DPoint(a_land.left + 0.5, a_land.center().y))
    labels['b'] = ('Metal4', db.DPoint(b_land.right - 0.5, b_land.center().y))

    # Draw the off line from the inverter's drains to the shunt gate
    draw.rect('Metal2', inverter['drain_x'] - 0.15, OFF_LINE[0], shunt['gate_x'] + 0.15, OFF_LINE[1])
    labels['off'] = ('Metal2', db.DPoint((A_RIGHT + B_LEFT) / 2, sum(OFF_LINE) / 2))

    # Run the gate line up into the on landing
    left, right, contact = series['gate']
    on_land = db.DBox(0, ON_LOW, ON_RIGHT, HEIGHT)
    draw.rect('Metal1', left, contact, right, ON_STACK[1] + 0.4)
    draw.stack(*ON_STACK, 'Metal1', 'Metal3', columns=1, rows=2, pad=0.4)
    draw.rect('Metal3', on_land.left, on_land.bottom, on_land.right, on_land.top)
    draw.rect('Metal4', on_land.left, on_land.bottom, on_land.right, on_land.top)
    via_field(draw, 'Via3', on_land)
    labels['on'] = ('Metal4', on_land.center())

    # Draw the vdd strap, the line from the pmos source and the n-well tie's stack
    draw.rect('Metal3', VDD_LEFT, HEIGHT - STRAP, WIDTH, HEIGHT)
    tie = ntap_metal.center()
    draw.rect('Metal2', inverter['source_x'] - 0.15, VDD_LINE[0], tie.x + 0.35, VDD_LINE[1])
    draw.rect('Metal2', tie.x - 0.35, VDD_LINE[0], tie.x + 0.35, tie.y + 0.45)
    draw.vias('Via1', tie.x, tie.y, columns=1, rows=2)
    draw.vias('Via2', tie.x, tie.y, columns=1, rows=1)
    labels['vdd'] = ('Metal3', db.DPoint((VDD_LEFT + WIDTH) / 2, HEIGHT - STRAP / 2))

    # Draw one n-well over the pmos and its tie
    up = inverter['up_active']
    draw.rect('NWell', up.left - 0.31, up.bottom - 0.31, NTAP[0] + 1.24, NTAP[1] + 1.24)
    return labels


def main():
    parser = argparse.ArgumentParser(description='Draw test_switch with the kit PCells')
    parser.add_argument('gds')
    parser.add_argument('--png', help='also write a picture of the cell')
    args = parser.parse_args()
    draw = Drawing()

    print('test_switch: placing the series switch, the shunt and the inverter')
    series = draw_series(draw)
    shunt = draw_shunt(draw, series['b_spine'])
    inverter = draw_inverter(draw)
    ptap_metal, ntap_metal = draw_ties(draw)

    print('test_switch: routing, straps and landings')
    labels = route(draw, series, shunt, inverter, ptap_metal, ntap_metal)
    for net, (layer, point) in labels.items():
        draw.label(layer, net, point)

    # Report size and the measured margins
    box = draw.top.dbbox()
    print(f'test_switch: cell {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.1f} um2')
    activ, psd, well = draw.region('Activ'), draw.region('pSD'), draw.region('NWell')
    failed = False
    limit = common.TIE_REACH
    for rule, devices, ties, name in (
            ('LU.b', (activ - psd) - well, (activ & psd) - well, 'N+ point from a substrate tie'),
            ('LU.a', (activ & psd) & well, (activ - psd) & well, 'P+ point in the n-well from an n-well tie')):
        reach, where = common.tie_reach(draw, devices, ties, step=0.05)
        failed |= reach > limit
        print(f'test_switch: {rule}, farthest {name} {reach:.2f} um at ({where[0]:.2f}, {where[1]:.2f}),'
              f' rule {limit:.0f} um, margin {limit - reach:.2f} um')
    for layer, width, run, rule, lines, least in common.wide_spaces(draw, common.wide_rules(METALS)):
        name = f'{layer} wider than {width} um, run above {run} um'
        if not lines:
            print(f'test_switch: {name}: no such line drawn, rule {rule} um')
        elif least is None:
            print(f'test_switch: {name}: {lines} lines, no neighbour within {common.WIDE_REACH:g} um,'
                  f' rule {rule} um')
        else:
            failed |= least < rule
            print(f'test_switch: {name}: {lines} lines, least space {least:.3f} um, rule {rule} um,'
                  f' margin {least - rule:.3f} um')

    # Refuse wiring of its own on Metal5 and above, which the level above keeps for itself
    used = [layer for layer in ABOVE if not draw.region(layer).is_empty()]
    failed |= bool(used)
    print(f'test_switch: shapes on Metal5 and above: {", ".join(used) if used else "none"}')

    # Write the layout and the picture
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    draw.layout.write(args.gds)
    print(f'test_switch: wrote {args.gds}')
    if args.png:
        common.write_png(draw, args.png, STYLES, labels=('Metal2', 'Metal3', 'Metal4'), width=800, pad=20,
                         text_size=0.6, hollow_width=2)
        print(f'test_switch: wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)')
    if failed:
        print('test_switch: error: a measured margin is negative or Metal5 and above are used', file=sys.stderr)
        sys.exit(1)


if __name__ == '__main__':
    main()
