# Chopper clock layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
from channel import CLEAR, FIRST, TRACK, device, place, route

layout, top = kit.new("chop_clock")

# lay out the n-channel row, mirror-symmetric about its middle VSS strip
# Each phase has its NAND pull-down (two fingers a device) and its output inverter in the
# middle, its delay inverter beside them and its delay capacitor at the end.
N_ROW = [
    device("nmosHV", 8.0, 8.0, ["VSS", "VSS"], ["X1"]),
    device("nmosHV", 1.0, 2.0, ["E1", "VSS"], ["X1"]),
    device("nmosHV", 2.0, 0.45, ["P1", "VSS", "N1", "P1B", "N1", "VSS", "N2", "P2B", "N2", "VSS", "P2"],
           ["P1B", "E2", "CKB", "CKB", "E2", "E1", "CK", "CK", "E1", "P2B"]),
    device("nmosHV", 1.0, 2.0, ["VSS", "E2"], ["X2"]),
    device("nmosHV", 8.0, 8.0, ["VSS", "VSS"], ["X2"]),
]

# lay out the p-channel row on the same centre line
P_ROW = [
    device("pmosHV", 2.0, 2.0, ["E1", "VDD"], ["X1"]),
    device("pmosHV", 4.0, 0.45, ["P1", "VDD", "P1B", "VDD", "P2B", "VDD", "P2"], ["P1B", "CKB", "E2", "E1", "CK", "P2B"]),
    device("pmosHV", 2.0, 2.0, ["VDD", "E2"], ["X2"]),
]
n_width = place(N_ROW, 0.0)
p_width = place(P_ROW, 0.0)
place(P_ROW, (n_width - p_width) / 2)
centre = (n_width + 0.6) / 2

# give the phases mirrored tracks and Metal3 columns
LOWER_ORDER = [["X1", "P1", "N1", "N2", "P2", "X2"], ["P1B", "P2B"], ["CKB", "CK"], ["E1"], ["E2"]]
UPPER_ORDER = [["X1", "P1B", "P2B", "X2"], ["P1", "P2"], ["CKB", "CK"], ["E1"], ["E2"]]
LEFT_COLUMNS = {"X1": -5.5, "P1": -4.0, "P1B": -2.8, "CKB": -1.6, "E2": -0.4}
PARTNERS = {"X1": "X2", "P1": "P2", "P1B": "P2B", "CKB": "CK", "E2": "E1"}
columns = {}
for net, offset in LEFT_COLUMNS.items():
    columns[net] = centre + offset
    columns[PARTNERS[net]] = centre - offset

route(top, [(N_ROW, "VSS", "ptap1", True)], [(P_ROW, "VDD", "ntap1", True)],
      (LOWER_ORDER, UPPER_ORDER), columns, [], centre, [])

# find the channels and rails where route drew them
# These repeat route's own arithmetic for tracks and tie rails.
lower_top = FIRST + (len(LOWER_ORDER) - 1) * TRACK
lower_y = {net: FIRST + index * TRACK for index, names in enumerate(LOWER_ORDER) for net in names}
between = lower_top + (FIRST + TRACK) / 2
upper_edge = lower_top + 2 * FIRST + len(UPPER_ORDER) * TRACK
upper_y = {net: upper_edge - FIRST - index * TRACK for index, names in enumerate(UPPER_ORDER) for net in names}
vss_y = -(max(part["width"] for part in N_ROW) + CLEAR + 0.5)
vdd_y = upper_edge + max(part["width"] for part in P_ROW) + CLEAR + 0.5

# place each delay resistor over its capacitor, the right one the mirror image of the left
# Both ends of a resistor with an even number of stripes are at its bottom. The inner end goes
# down to X on the first lower track, the outer one along the gap between the channels to the
# phase's column.
RESISTOR = {"w": "0.5u", "l": "11.2u", "b": "11", "ps": "0.18u"}
resistor_y = between + 0.9
for side, (x_net, phase) in ((-1, ("X1", "P1")), (1, ("X2", "P2"))):
    resistor_x = centre + side * (centre - 1.0)
    instance = kit.device(top, "rppd", resistor_x, resistor_y, rotation=180 if side > 0 else 0, mirror=side > 0, **RESISTOR)
    metal = db.Region(instance.cell.begin_shapes_rec(kit.layer(layout, "Metal1"))).transformed(instance.trans)
    ends = [polygon.bbox().to_dtype(layout.dbu) for polygon in metal.each()]
    inner, outer = sorted(ends, key=lambda box: abs(box.center().x - centre))

    # take the inner end down to X
    x = inner.center().x
    kit.box(top, "Metal1", x - 0.105, lower_y[x_net], x + 0.105, inner.top)
    kit.via(top, x, lower_y[x_net], "Metal1", "Metal2")

    # take the outer end to the phase's column
    x = outer.center().x
    kit.via(top, x, outer.center().y, "Metal1", "Metal2")
    kit.box(top, "Metal2", x - 0.15, between, x + 0.15, outer.center().y)
    kit.box(top, "Metal2", min(x, columns[phase]) - 0.15, between - 0.15, max(x, columns[phase]) + 0.15, between + 0.15)
    kit.via(top, columns[phase], between, "Metal2", "Metal3")

# find the cell's edges
bounds = top.dbbox()

# take the phases down to the bottom edge and the clocks up to the top edge on Metal3
for net in ("P1", "P1B", "P2B", "P2"):
    x = columns[net]
    kit.box(top, "Metal3", x - 0.15, bounds.bottom, x + 0.15, lower_y[net])
    kit.pin(top, "Metal3", net, x - 0.15, bounds.bottom, x + 0.15, bounds.bottom + 0.6)
for net in ("CKB", "CK"):
    x = columns[net]
    kit.box(top, "Metal3", x - 0.15, upper_y[net], x + 0.15, bounds.top)
    kit.pin(top, "Metal3", net, x - 0.15, bounds.top - 0.6, x + 0.15, bounds.top)

# bring both rails to the left edge on Metal1
for net, y in (("VSS", vss_y), ("VDD", vdd_y)):
    left = N_ROW[0]["x"] if net == "VSS" else P_ROW[0]["x"]
    kit.box(top, "Metal1", bounds.left, y - 0.35, left, y + 0.35)
    kit.pin(top, "Metal1", net, bounds.left, y - 0.35, bounds.left + 1.0, y + 0.35)

# put the cell's lower left corner on the origin
top.transform(db.DTrans(-bounds.left, -bounds.bottom))

kit.write(layout)
