# layout picture

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# draw with the kit's layer colours, every level of hierarchy
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, "sg13g2")
view.max_hier()
view.load_layer_props(sys.argv[3])
view.zoom_fit()

# keep the layout's own aspect ratio
extent = view.box()
width = 1000
height = int(width * extent.height() / extent.width())
view.save_image_with_options(png, width, height, 0, 0, 0, extent, False)
print(f"wrote {png}")
