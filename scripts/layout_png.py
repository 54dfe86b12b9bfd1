# layout_png.py: generates doc/core_layout.png, the picture of the drawn core, from build/gds/core.gds.
# A KLayout script (pya.LayoutView), run by `make layout-png`:
#   klayout -zz -r scripts/layout_png.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png -rd width=1200
# Layer colours from the kit's sg13g2.lyp; the cell is fitted to the width, the height follows.
import os
import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
w = int(width)
h = int(round(w * box.height() / box.width()))
view.save_image(png, w, h)
print("layout_png.py: wrote %s (%d x %d px) of cell %s, %.2f x %.2f um"
      % (png, w, h, view.active_cellview().cell.name, box.width(), box.height()))
