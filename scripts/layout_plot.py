import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# LAYERS
# Drawn layers of the kit in GDS numbers, each with a colour and a fill pattern (0 solid, 1 hollow).
layers = [
    ((64, 20), 0xdcedc8, 0),   # nwell
    ((65, 20), 0x43a047, 0),   # diffusion
    ((66, 20), 0xe53935, 0),   # poly
    ((68, 20), 0x1e88e5, 0),   # metal1
    ((69, 20), 0xab47bc, 0),   # metal2
    ((70, 20), 0x00acc1, 0),   # metal3
    ((89, 44), 0x8d6e63, 2),   # MIM top plate
    ((71, 20), 0xffa726, 1),   # metal4
    ((72, 20), 0x6d4c41, 1),   # metal5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
bbox = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
if len(sys.argv) > 4:
    bbox = db.DBox(*[float(v) for v in sys.argv[4].split(",")])
height = int(size * bbox.height() / bbox.width())
view.resize(size, height)
view.zoom_box(bbox)
view.save_image(png, size, height)
