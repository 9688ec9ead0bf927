# Picture of the mirror array for the docs: diffusion, poly and the metals used.
# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/dac_array_png.py
import pya

layers = [
    (1, "#60b060", 0, "Activ"),
    (5, "#d04040", 0, "GatPoly"),
    (8, "#4060d0", 5, "Metal1"),
    (10, "#c09000", 9, "Metal2"),
    (30, "#a040c0", 6, "Metal3"),
    (50, "#208080", 10, "Metal4"),
    (126, "#808080", 2, "TopMetal1"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for number, color, pattern, name in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/0@1"
    props.name = name
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 640, 1000, 0, 0, 0, pya.DBox(), False)
