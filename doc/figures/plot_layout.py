# ---------------------------------------------------------------------------
# plot_layout.py    PNG of the core layout
# ---------------------------------------------------------------------------
#
# Generates doc/figures/core_layout.png from build/layout/core.gds:
#   klayout -zz -r doc/figures/plot_layout.py [-rd gds=...] [-rd png=...]

import pya

GDS = "build/layout/core.gds"
PNG = "doc/figures/core_layout.png"
try:
    GDS = gds  # noqa: F821 (klayout -rd gds=...)
except NameError:
    pass
try:
    PNG = png  # noqa: F821 (klayout -rd png=...)
except NameError:
    pass

# drawn layers only, from diffusion up to the top metal
SHOWN = {
    (1, 0):   "#00cc66",
    (5, 0):   "#cc0000",
    (8, 0):   "#3366ff",
    (10, 0):  "#cc9900",
    (30, 0):  "#9933cc",
    (50, 0):  "#00aaaa",
    (67, 0):  "#888888",
    (126, 0): "#ff6600",
    (31, 0):  "#bbbbbb",
}
WIDTH, HEIGHT = 1400, 520

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), color in SHOWN.items():
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = 0xff000000 | int(color[1:], 16)
    props.frame_color = 0xff000000 | int(color[1:], 16)
    props.dither_pattern = 1 if layer in (31, 67, 126) else 2
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
print("wrote %s" % PNG)
