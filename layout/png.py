# Picture of a drawn block
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
box = view.box()
width = 800
height = max(200, min(1600, round(width * box.height() / box.width())))
view.save_image(png, width, height)
print(f"layout: wrote {png}")
