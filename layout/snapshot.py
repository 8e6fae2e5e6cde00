import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# wells, implants and the thick-oxide marker hide the devices at this size
hidden = {(64, 20), (75, 20), (93, 44), (94, 20), (95, 20), (125, 20), (64, 5)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

cell = view.active_cellview().layout().top_cell()
view.zoom_box(cell.dbbox().enlarged(4, 2))
view.save_image(png, int(width), int(int(width) * cell.dbbox().height() / cell.dbbox().width()))
