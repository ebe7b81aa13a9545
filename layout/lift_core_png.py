# klayout -zz -rd gds=IN.gds -rd lyp=LAYERS.lyp -rd png=OUT.png -r layout/lift_core_png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# the dense contact and implant layers only blur a picture of this size
hidden = {"licon1", "mcon", "via", "via2", "via3", "via4", "nsdm", "psdm", "npc", "hvtp", "areaid", "prBoundary"}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if any(props.name.startswith(name) for name in hidden) or props.source_datatype == 44:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

# keep the cell's aspect ratio, 1200 pixels on the long side
box = view.active_cellview().layout().top_cell().dbbox()
scale = 1200.0 / max(box.width(), box.height())
view.zoom_fit()
view.save_image(png, int(box.width() * scale) + 20, int(box.height() * scale) + 20)
