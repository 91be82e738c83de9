"""Picture of the drawn core in the kit's colours: picture.py LAYOUT.gds OUT.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
# via4 arrays cover the whole rail and would hide the devices under it
HIDDEN = {(71, 44)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()
    box = view.cellview(0).layout().top_cell().dbbox()
    box = box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02))
    view.zoom_box(box)
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
