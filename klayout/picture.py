import pya

# Set by -rd: gds, layers (a .lyp file), out (the PNG) and width in pixels.
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(out, int(width), int(width))
print(f"picture {out}")
