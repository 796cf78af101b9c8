import os
import pya

# run as: klayout -zz -r doc/layout_png.py -rd gds=GDS -rd png=PNG
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = view.active_cellview().layout().top_cell().dbbox()
width = 600
view.save_image(png, width, round(width * box.height() / box.width()))
