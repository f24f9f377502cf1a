import os

import pya

gds = globals().get("gds", "build/gds/core.gds")
png = globals().get("png", "doc/layout.png")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# hide the markers and fill-free layers that only clutter the picture
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    if props.source_layer in (51, 63, 128, 111, 40, 32) or props.source_datatype not in (0, 25):
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

box = view.cellview(0).layout().top_cell().dbbox()
height = 1000
view.zoom_fit()
view.save_image(png, round(height * box.width() / box.height()) + 20, height)
print(f"wrote {png}")
