# ------------------------------------------------------------------------------------------
# integ1_png.py  picture of the drawn integ1 (klayout -zz)
# ------------------------------------------------------------------------------------------
# klayout -zz -rd gds=build/layout/integ1.gds -rd png=doc/integ1_layout.png -r layout/integ1_png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 900, 900)
