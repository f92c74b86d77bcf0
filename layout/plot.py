# ============================================================================
# plot.py  Committed PNG of the pair array layout
# ============================================================================
# Run with klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG. The PNG it
# writes, doc/pair_array_layout.png, is committed beside this script.

import os

import klayout.lay as lay

gds = gds  # noqa: F821 (set by -rd)
png = png  # noqa: F821 (set by -rd)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Only the layers that show the floor plan: the kit's cells, wells and
# implants would hide the wiring at this scale.
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (26, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.save_image(png, 1600, 820)
