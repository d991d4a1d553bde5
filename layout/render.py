# ============================================================================
# render.py  Preamplifier layout picture for the documents
# ============================================================================

# Writes doc/lia_preamp_layout.png from build/layout/lia_preamp.gds:
#   $PYTHON_EXE layout/render.py [GDS] [PNG] [WIDTH]

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lia_preamp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/lia_preamp_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 520

# ----------------------------------------------------------------------------
# Layers shown (GDS layer, datatype, colour)
# ----------------------------------------------------------------------------

LAYERS = [
    (64, 20, 0xB0B0B0),   # nwell
    (65, 20, 0x2E8B2E),   # diffusion
    (65, 44, 0x2E8B2E),   # tap
    (66, 20, 0xD02020),   # poly
    (67, 20, 0x6060E0),   # li
    (68, 20, 0x2080D0),   # metal1
    (69, 20, 0xD0A000),   # metal2
    (70, 20, 0x10A0A0),   # metal3
    (71, 20, 0xA040C0),   # metal4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
top = view.cellview(index).layout().top_cell()
view.max_hier()
view.clear_layers()

for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer >= 69 else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

box = top.dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(png, width, height)
