# Run by klayout -zz with -rd gds=GDS -rd png=PNG -rd layers=LYP.
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
for layer in view.each_layer():
    source = layer.source_layer, layer.source_datatype
    layer.visible = source in ((1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (128, 0))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 1000, 700)
