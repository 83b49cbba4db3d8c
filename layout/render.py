"""MEELO layouts as small PNGs for the docs: the drawn div2 (docs/plots/div2_layout.png) and the logic's
routed block from the flow (docs/plots/logic_layout.png).

Renders a GDS with the klayout module: active, poly, the resistors, Metal1 to Metal5, the MIM and
TopMetal1, every level of the hierarchy shown.
Usage: $PYTHON_EXE layout/render.py build/layout/div2.gds docs/plots/div2_layout.png
"""
import sys

import klayout.db as db
import klayout.lay as lay


# (GDS layer, colour, dither pattern): SG13G2 numbers
LAYERS = [
    ((1, 0), 0x30A030, 5),     # Activ
    ((5, 0), 0xD02020, 9),     # GatPoly
    ((128, 0), 0xE08030, 5),   # PolyRes
    ((8, 0), 0x3050E0, 9),     # Metal1
    ((10, 0), 0xC030C0, 5),    # Metal2
    ((30, 0), 0xE0A000, 9),    # Metal3
    ((50, 0), 0x40B040, 5),    # Metal4
    ((67, 0), 0x20A0A0, 13),   # Metal5
    ((36, 0), 0x805020, 13),   # MIM
    ((126, 0), 0x606060, 14),  # TopMetal1
]


def main(gds, png, width=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    style = {ld: (colour, dither) for ld, colour, dither in LAYERS}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current().dup()
        ld = (node.source_layer, node.source_datatype)
        node.visible = ld in style
        if ld in style:
            node.fill_color = node.frame_color = style[ld][0]
            node.dither_pattern = style[ld][1]
        view.set_layer_properties(it, node)
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)
    print(f"render: {png}, {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
