# SG13G2 layers and placement

import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def new(name):
    """An empty layout on the kit's technology with its top cell."""
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(layout, name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose or datatype)


def device(top, name, x, y, rotation=0, mirror=False, **params):
    """Place one of the kit's SG13_dev PCells with its origin at (x, y) um."""
    cell = top.layout().create_cell(name, "SG13_dev", params)
    if cell is None:
        sys.exit(f"kit: no PCell {name} in SG13_dev")
    place = db.DCplxTrans(1, rotation, mirror, x, y)
    return top.insert(db.DCellInstArray(cell.cell_index(), place))


def box(top, name, x1, y1, x2, y2):
    """One rectangle in um on a drawing layer."""
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    return top.shapes(layer(top.layout(), name)).insert(shape)


def gate_contact(top, x, edge, length):
    """Contact the gate of a one-finger device placed at x, above its Activ's top edge; returns the contact's centre."""
    left, right = x + 0.34, x + 0.34 + length
    centre_x, centre_y = (left + right) / 2, edge + 0.6
    box(top, "GatPoly", left, edge + 0.1, right, edge + 1.0)
    box(top, "Cont", centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08)
    box(top, "Metal1", left, edge + 0.35, right, edge + 0.85)
    return centre_x, centre_y


def via(top, x, y, bottom, upper, columns=1, rows=1):
    """A via stack from bottom to upper metal centred on (x, y) um."""
    cell = top.layout().create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows,
        "vt1_columns": columns, "vt1_rows": rows, "vt2_columns": columns, "vt2_rows": rows,
    })
    instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    # pad the metals between the two ends to their minimum area
    inner = METALS[METALS.index(bottom) + 1:METALS.index(upper)] if bottom in METALS else []
    if inner:
        edge = instance.dbbox()
        half_x = max(edge.width(), 0.48) / 2
        half_y = max(edge.height(), 0.48) / 2
        for name in inner:
            box(top, name, x - half_x, y - half_y, x + half_x, y + half_y)
    return instance


def pin(top, name, net, x1, y1, x2, y2):
    """A port: metal, its pin shape and the net's label, all in the top cell."""
    layout = top.layout()
    shape = box(top, name, x1, y1, x2, y2).dbox
    top.shapes(layer(layout, name, 2)).insert(shape)
    top.shapes(layer(layout, name, 25)).insert(db.DText(net, db.DTrans(shape.center().x, shape.center().y)))


def write(layout):
    """Write the top cell to LAYOUT_DIR (default build/layout) as NAME.gds."""
    folder = os.environ.get("LAYOUT_DIR", "build/layout")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{layout.top_cell().name}.gds")
    layout.write(path)
    print(f"layout: wrote {path}")
