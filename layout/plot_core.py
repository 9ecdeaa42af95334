#!/usr/bin/env python3
# =============================================================================
# plot_core.py  PNG picture of the drawn core for the documents
# =============================================================================

import os
import sys

import klayout.lay as lay

GDS = "build/gds/pudl_core.gds"
PNG = "doc/pudl_core_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# layers drawn, by GDS number: diffusion, poly, metal1 to TopMetal1, MIM
SHOWN = {1, 5, 8, 10, 30, 50, 67, 126, 36, 31}


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"error: {GDS} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()

    # hide what clutters a small picture
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = props.source_layer in SHOWN and props.source_datatype == 0
        view.set_layer_properties(node, props)
        node.next()

    view.zoom_fit()
    view.save_image(PNG, 900, 1200)
    size = os.path.getsize(PNG)
    if size > 200_000:
        sys.exit(f"error: {PNG} is {size} bytes, over 200 kB")
    print(f"wrote {PNG}, {size} bytes")


if __name__ == "__main__":
    main()
