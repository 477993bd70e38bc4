# PNG of the drawn core: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG
import os

import pya

gds = globals().get("gds", "build/layout/tsense_core.gds")
png = globals().get("png", "doc/plots/tsense_core.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 760)
print(f"wrote {png}")
