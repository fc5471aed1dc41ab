# ----------------------------------------------------------------------
# plot_core.py  picture of the core layout for the documents
# ----------------------------------------------------------------------
import os

import klayout.db as db
import klayout.lay as lay

# layers drawn, bottom up; TopMetal2 is left out because it hides the array
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp'))
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()

view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()
view.save_image(png, 900, 880)

bbox = view.cellview(0).cell.dbbox()
print(f'core: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area():.0f} um2')
