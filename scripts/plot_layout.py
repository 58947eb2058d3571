# ------------------------------------------------------------------------------
# plot_layout.py  picture of the drawn ota for the datasheet
# ------------------------------------------------------------------------------
import os
import pya

SIZE   = 900                            # pixels, square
HIDDEN = {"Substrate", "HeatTrans", "HeatRes", "TEXT", "PolyRes"}

view = pya.LayoutView()
view.load_layout(gds)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
layout = view.cellview(0).layout()
used = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    name = node.name.split(".")[0]
    node.visible = (node.source_layer, node.source_datatype) in used and name not in HIDDEN
    node.dither_pattern = 1             # hollow: the stack stays readable
    iterator.next()
view.zoom_fit()
view.save_image(png, SIZE, SIZE)
print(f"wrote {png}")
