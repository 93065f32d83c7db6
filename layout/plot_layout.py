# ============================================================================
# plot_layout.py  PNG of the core layout, drawn by KLayout
# ============================================================================
import pya

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the heavy implant and marker layers hide the wiring
hidden = {(14, 0), (7, 0), (44, 0), (111, 0), (189, 4), (52, 0), (28, 0), (31, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(target, 1400, 1000)
