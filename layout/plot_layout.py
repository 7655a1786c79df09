# Slice bank layout picture
# Generates doc/slice_bank_layout.png from build/layout/slice_bank.gds (make layout-plot).
import pya

print(f"plot_layout: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Hide the implant, marker and label layers, which only cover the drawing
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 1400, 680)
print(f"plot_layout: wrote {png}")
