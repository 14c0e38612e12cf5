import os
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout("build/core/core.gds")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image(os.environ.get("PNG", "doc/core_layout.png"), 900, 900)
