# klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG -rd lyp=LYP
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# width fixed, height from the cell's aspect, so tall and wide cells both stay legible
box = view.active_cellview().cell.dbbox()
width = 1200
height = max(200, min(1600, int(width * box.height() / box.width()) + 40))
view.save_image(png, width, height)
