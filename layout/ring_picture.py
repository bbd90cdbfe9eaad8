# Picture of the ring layout for the documents; run as: klayout -zz -r layout/ring_picture.py -rd gds=... -rd png=...
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 1000

# implant, well and boundary layers hide the devices at this scale
HIDDEN = {(14, 0), (31, 0), (7, 21), (189, 4), (46, 21)}

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
for properties in view.each_layer():
    if (properties.source_layer, properties.source_datatype) in HIDDEN:
        properties.visible = False
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))  # noqa: F821
