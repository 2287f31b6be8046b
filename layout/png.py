# Layout picture for the docs
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 760, 1000)
print(f"layout/png.py: wrote {png}")
