"""Renders the drawn array and one zoomed bit cell from build/gds/array.gds into doc/."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path = [entry for entry in sys.path if os.path.abspath(entry or ".") != HERE]

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/array.gds"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Hatching at the scale of the whole array turns into noise that PNG can't
# compress, so that view is drawn in solid fills.

# drawing layers that show the cell, Metal3 left out so that the cell stays readable
CELL_LAYERS = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (31, 0)}
ARRAY_LAYERS = {(1, 0), (5, 0), (8, 0), (10, 0), (31, 0)}

# one bit cell of the lower left block, rows 1 and 2 of columns 0 and 1 (2 x 2 cells)
ZOOM = db.DBox(2.0 + 2.8, 2.4, 2.0 + 3 * 2.8, 3 * 2.4)


def render(view, box, path, width, height, layers, oversampling, solid=False):
    for layer_view in view.each_layer():
        layer_view.visible = (layer_view.source_layer, layer_view.source_datatype) in layers
        if solid:
            layer_view.dither_pattern = 0
    view.zoom_box(box)
    view.save_image_with_options(path, width, height, 0, oversampling, 0, box, False)
    print(f"{path}: {os.path.getsize(path)} bytes")


view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

top = view.active_cellview().layout().top_cell()
render(view, ZOOM, "doc/array_cells.png", 700, 600, CELL_LAYERS, 1)
render(view, top.dbbox(), "doc/array.png", 760, 540, ARRAY_LAYERS, 2, solid=True)
