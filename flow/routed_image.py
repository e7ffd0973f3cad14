import klayout.db as db
import klayout.lay as lay

# TopMetal rings and stripes cover the core, so they are hidden.
HIDDEN = {(125, 0), (126, 0), (133, 0), (134, 0)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
        view.set_layer_properties(iterator, node)
    iterator.next()

view.set_config("background-color", "#000000")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(image, int(size), int(size), 0, 0, 0, db.DBox(), False)
