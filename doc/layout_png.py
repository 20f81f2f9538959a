# Picture of the drawn delay line for the design notes; make layout-png runs it
import pya

# drawing layers, bottom up, and their colours
LAYERS = [
    ("1/0", 0x20a020), ("5/0", 0xd02020), ("8/0", 0x2040d0), ("10/0", 0xc0a000),
    ("30/0", 0x00a0a0), ("50/0", 0xa000a0), ("67/0", 0x808080), ("36/0", 0xff8000),
    ("126/0", 0x603000),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
for source, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = source
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

# image as wide as 1600 pixels, as tall as the macro's aspect asks
box = view.active_cellview().cell.dbbox()
view.save_image(png, 1600, max(200, round(1600 * box.height() / box.width()) + 40))
