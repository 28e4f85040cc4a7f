# klayout -zz -r layout/snapshot.py -rd gds=build/layout/gumra_array.gds -rd png=doc/gumra_array_layout.png

import pya

# (layer, datatype): shown with the kit's colours; everything else is hidden
SHOWN = {(1, 0), (5, 0), (44, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)}
PDK = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set with -rd)
view.load_layer_props(PDK)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("default-text-size", "6")
box = view.active_cellview().cell.dbbox().enlarged(3, 3)
view.zoom_box(box)
height = 1200
view.save_image(png, round(height * box.width() / box.height()), height)  # noqa: F821
