# writes doc/slice_layout.png from build/layout/slice.gds (make layout-png)
import os

import pya

gds = globals().get("gds", "build/layout/slice.gds")
png = globals().get("png", "doc/slice_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawing layers only, since markers, text and the pcells' own labels would hide the devices
# the metals get colours of their own, because the kit's metal2 hardly shows on white
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)}
colours = {(8, 0): 0x1f5fd0, (10, 0): 0xe07b00, (30, 0): 0xc0008a}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
for layer in view.each_layer():
    visible = (layer.source_layer, layer.source_datatype) in shown
    layer.visible = visible
    if visible:
        layer.transparent = True
        colour = colours.get((layer.source_layer, layer.source_datatype))
        if colour is not None:
            layer.fill_color = colour
            layer.frame_color = colour
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 960, round(960 * box.height() / box.width()))
print(f"wrote {png}")
