# ============================================================================
# render.py  Layout picture of one drawn cell for the documents
# ============================================================================

# The picture of a cell goes to doc/CELL_layout.png unless PNG is given:
#   $PYTHON_EXE layout/render.py build/layout/CELL.gds [PNG] [WIDTH]

import sys
from pathlib import Path

import klayout.lay as lay

if len(sys.argv) < 2:
    sys.exit("usage: render.py GDS [PNG] [WIDTH]")
gds = sys.argv[1]
png = sys.argv[2] if len(sys.argv) > 2 else f"doc/{Path(gds).stem}_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 420

# ----------------------------------------------------------------------------
# Layers shown (GDS layer, datatype, colour, fill pattern)
# ----------------------------------------------------------------------------

LAYERS = [
    (64, 20, 0x9A9A9A, 1),   # nwell
    (65, 20, 0x2E8B2E, 5),   # diffusion
    (65, 44, 0x2E8B2E, 0),   # tap
    (66, 20, 0xD02020, 5),   # poly
    (68, 20, 0x2060D0, 0),   # metal1
    (69, 20, 0xD09000, 0),   # metal2
    (70, 20, 0x10A0A0, 0),   # metal3
    (71, 20, 0xA040C0, 0),   # metal4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
top = view.cellview(index).layout().top_cell()
view.max_hier()
view.clear_layers()

for layer, datatype, colour, pattern in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

box = top.dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(png, width, height)
