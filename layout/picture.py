# Renders the slice GDS to a small PNG with the kit's layer colours.
# klayout -zz -r layout/picture.py -rd gds=build/gds/slice.gds -rd out=doc/slice_layout.png

import os
import sys
import traceback

import klayout.lay as lay

WIDTH = 900
HEIGHT = 640
HIDDEN = {(189, 4), (63, 0), (51, 0), (30, 25)}


def render(gds, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    props = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    view.load_layer_props(props)

    # shown layers only, so that markers and text do not cover the devices
    layout = view.active_cellview().layout()
    drawn = {(info.layer, info.datatype) for info in layout.layer_infos()}
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in drawn and key not in HIDDEN
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, WIDTH, HEIGHT)
    print("wrote %s" % out)


try:
    render(globals().get("gds") or "build/gds/slice.gds", globals().get("out") or "doc/slice_layout.png")
except Exception:
    traceback.print_exc()
    sys.stderr.flush()
    os._exit(1)
