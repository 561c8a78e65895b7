"""Layout picture of a GDS cell."""

# Run as: klayout -zz -r layout/plot_layout.py -rd gds=FILE -rd cell=NAME -rd png=FILE [-rd width=PIXELS]

import os

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    if not os.path.isfile(gds):
        raise RuntimeError(f"plot_layout: no GDS at {gds}")
    if not os.path.isfile(LAYERS):
        raise RuntimeError(f"plot_layout: no layer properties at {LAYERS}")
    print(f"plot_layout: drawing {cell} from {gds}")

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        raise RuntimeError(f"plot_layout: no cell {cell} in {gds}")
    view.cellview(0).cell_name = cell

    # Show every level of the hierarchy on a white background, without labels
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(cell).dbbox()
    pixels = int(globals().get("width", 1200))
    height = max(200, int(pixels * box.height() / box.width()))
    view.save_image(png, pixels, height)
    print(f"plot_layout: wrote {png} ({pixels} x {height}, cell {box.width():.1f} x {box.height():.1f} um)")


main()
