"""Grow one labelled net of a layout"""

import sys

import klayout.db as db

# Add a Metal plate under the label of one net, so the net gains capacitance and keeps its wiring
source, target, net = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
grown = 0
for info in layout.layer_infos():
    if info.datatype != 25:
        continue
    drawing = layout.layer(info.layer, 0)
    for shape in top.shapes(layout.layer(info)).each():
        if shape.is_text() and shape.text_string == net:
            point = shape.text_dpos
            top.shapes(drawing).insert(db.DBox(point.x - 0.3, point.y - 0.3, point.x + 0.3, point.y + 0.3))
            grown += 1
if not grown:
    raise SystemExit(f"grow_net: no label {net} in {source}")
layout.write(target)
print(f"grow_net: {net} grown at {grown} label(s), wrote {target}")
