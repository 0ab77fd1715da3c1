# klayout -zz -r scripts/layout_plot.py -rd gds=build/layout/ft_vsdg.gds -rd png=doc/plots/ft_vsdg_layout.png
import os
import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, 0)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.cellview(index).cell.dbbox()
width = 800
height = int(width * box.height() / box.width()) + 1
view.save_image(png, width, height)
