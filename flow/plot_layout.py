import pya

WIDTH = 1000

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
bbox = view.active_cellview().cell.dbbox()
view.zoom_box(bbox.enlarged(2.0, 2.0))
view.save_image(png, WIDTH, int(WIDTH * bbox.height() / bbox.width()))
