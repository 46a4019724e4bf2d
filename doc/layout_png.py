# generates doc/integ_c3_layout.png, the picture of the drawn int3 core, from build/layout/integ_c3.gds
# Magic's own pnm plot paints nothing without a display, so KLayout draws it in batch.
import os
import pya

gds = "build/layout/integ_c3.gds"
png = "doc/integ_c3_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
width = 1000
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
