# Picture of the front end

import os

import klayout.db as db
import klayout.lay as lay

NAMES = (1000, 0)
WIDTH_PX = 900
BLOCKS = ["bias_mirrors", "diff_pair", "second_stage", "feedback_array", "trim_ladder",
          "strongarm_latch", "input_short", "level_up", "level_down", "chopper_in", "chopper_load",
          "chop_clock"]


def label(text, box):
    """A name centred on a box."""
    name = db.DText(text, box.center().x, box.center().y)
    name.halign = db.HAlign.HAlignCenter
    name.valign = db.VAlign.VAlignCenter
    return name


# open the macro with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "6")
view.set_config("text-font", "2")
index = view.load_layout(os.path.join(gds_dir, "front_end.gds"), True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
layout = view.cellview(index).layout()
top = layout.top_cell()

# clear the labels and name each block at its centre
# The picture's copy of the layout changes, never the GDS file.
for cell in layout.each_cell():
    for layer in layout.layer_indexes():
        cell.shapes(layer).clear(db.Shapes.STexts)
macro = top.dbbox()
names = layout.layer(*NAMES)
shifters = db.DBox()
for instance in top.each_inst():
    box = instance.dbbox()
    if instance.cell.name == "level_up":
        shifters += box
    elif instance.cell.name in BLOCKS:
        top.shapes(names).insert(label(instance.cell.name, box))
top.shapes(names).insert(label("level_up x11", shifters))

# show the names over every other layer
node = lay.LayerPropertiesNode()
node.source = f"{NAMES[0]}/{NAMES[1]}"
node.frame_color = 0x000000
node.fill_color = 0x000000
node.dither_pattern = 1
view.insert_layer(view.end_layers(), node)

# draw the whole macro
view.max_hier()
view.zoom_box(macro)
height_px = round(WIDTH_PX * macro.height() / macro.width())
view.save_image_with_options(picture, WIDTH_PX, height_px, 0, 0, 0, macro, False)
print(f"picture: wrote {picture}")
