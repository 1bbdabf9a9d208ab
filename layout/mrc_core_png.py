# klayout -zz -r layout/mrc_core_png.py -rd gds=build/layout/mrc_core.gds -rd png=doc/mrc_core_layout.png
import pya

# sky130 drawing layers: number, datatype, fill colour
layers = [
    (64, 20, 0x1f1f1f),  # nwell
    (65, 20, 0x2e8b57),  # diffusion
    (65, 44, 0x7cfc00),  # tap
    (66, 20, 0xd0312d),  # poly
    (67, 20, 0x9370db),  # local interconnect
    (68, 20, 0x4169e1),  # metal1
    (69, 20, 0xda70d6),  # metal2
    (70, 20, 0x20b2aa),  # metal3
    (71, 20, 0xdaa520),  # metal4
    (89, 44, 0xff7f50),  # MIM top plate
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for number, datatype, colour in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 900, 1000)
