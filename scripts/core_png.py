"""Render the drawn core to a PNG for the documentation.

Usage: $PYTHON_EXE scripts/core_png.py [GDS] [PNG]
Defaults: build/layout/joitap_core.gds and doc/core.png. Layer colours are the
kit's; only wells, diffusion, poly, local interconnect and metal 1 to 3 are shown.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype) shown: dnwell, nwell, diff, tap, poly, p+ poly resistor,
# li1, met1, met2, met3, and the labels on met2 and met3
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 13),
         (67, 20), (68, 20), (69, 20), (70, 20), (69, 5), (70, 5)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/joitap_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/core.png"
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()

    layout = view.active_cellview().layout()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()

    view.zoom_fit()
    view.save_image(png, 1400, 900)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
