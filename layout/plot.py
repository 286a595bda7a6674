import os
import klayout.db as db
import klayout.lay as lay

# input, output and layers come from -rd on the klayout command line
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(input, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(output, 900, 760)
