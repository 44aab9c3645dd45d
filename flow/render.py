import pya

gds = globals().get("gds", "build/flow/orfs/results/ihp-sg13g2/cal_ctrl/base/6_final.gds")
png = globals().get("png", "doc/cal_ctrl_routed.png")

# outlines, then metal from the bottom up, the power grid last and faint
layers = [
    ("prBoundary", 189, 4, 0x606060, 1),
    ("Metal1", 8, 0, 0x3060ff, 5),
    ("Metal2", 10, 0, 0xe03030, 5),
    ("Metal3", 30, 0, 0x20b020, 5),
    ("Metal4", 50, 0, 0xe0a000, 5),
    ("Metal5", 67, 0, 0xb040d0, 5),
    ("TopMetal1", 126, 0, 0x40c0c0, 1),
    ("TopMetal2", 134, 0, 0x909090, 1),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for name, layer, datatype, color, pattern in layers:
    properties = pya.LayerPropertiesNode()
    properties.name = name
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = color
    properties.frame_color = color
    properties.dither_pattern = pattern
    properties.width = 1
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(png, 700, 700)
