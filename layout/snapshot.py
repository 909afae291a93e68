# Picture of one cell for the layout notes; run as
#   klayout -zz -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp -r layout/snapshot.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 760, 760)
