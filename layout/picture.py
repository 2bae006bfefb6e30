# Picture of the drawn blocks

import os

import klayout.db as db
import klayout.lay as lay

ROWS = [
    ["diff_pair", "second_stage", "feedback_array"],
    ["bias_mirrors", "trim_ladder", "strongarm_latch", "input_short", "level_up", "level_down"],
]
GAP_UM = 10.0

# gather the amplifier core in the upper row and the trim interface below it
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lervane_blocks")
y = 0.0
for row in ROWS:
    cells = []
    for name in row:
        part = db.Layout()
        part.read(os.path.join(gds_dir, f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        cells.append(cell)
    height = max(cell.dbbox().height() for cell in cells)
    x = 0.0
    for cell in cells:
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - height - box.bottom)))
        x += box.width() + GAP_UM
    y -= height + GAP_UM

# draw with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layout_path = os.path.join(gds_dir, "lervane_blocks.gds")
layout.write(layout_path)
view.load_layout(layout_path, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(picture, 1200, 900, 0, 0, 0, db.DBox(), False)
print(f"picture: wrote {picture}")
