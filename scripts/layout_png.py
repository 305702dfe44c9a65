# Draws a GDS as a PNG: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT -rd lyp=LYP
import pya

WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# drawn layers only, so that implants and markers do not cover the wiring
shown = ("diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm", "nwell")
for layer in view.each_layer():
    layer.visible = any(layer.name.startswith(key + ".drawing") for key in shown)

box = view.active_cellview().cell.dbbox()
height = max(1, int(round(WIDTH * box.height() / box.width())))
view.zoom_box(box)
view.save_image(png, WIDTH, height)
