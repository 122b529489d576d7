"""Draws doc/layout.png from the built QVCO core layout (make layout-png).

Usage: $PYTHON_EXE doc/plot_layout.py build/layout/qvco_core.gds doc/layout.png
KLayout renders the GDS written by layout/qvco_core.tcl; only the drawn
layers of interest are shown, so that devices and wiring can be told apart.
"""
import sys

import klayout.lay as lay

# IHP SG13G2 layer numbers: (layer, datatype, colour, name)
SHOWN = [
    (31, 0, 0xd0d0a0, "NWell"),
    (1, 0, 0x40b040, "Activ"),
    (5, 0, 0xd03030, "GatPoly"),
    (8, 0, 0x4060ff, "Metal1"),
    (10, 0, 0xa040ff, "Metal2"),
    (30, 0, 0x00c0c0, "Metal3"),
    (50, 0, 0xff8000, "Metal4"),
    (67, 0, 0x808080, "Metal5"),
    (36, 0, 0xffd000, "MIM"),
    (126, 0, 0x804000, "TopMetal1"),
    (128, 0, 0xff60c0, "PolyRes"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 1240)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
