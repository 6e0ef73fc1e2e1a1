# generates doc/CELL_layout.png for the drawn core and the macro from the GDS that
# make layout writes (make layout_plot)
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ("lna_core", "bosinvlna")
WIDTH = 1200

# (layer, datatype): colour, stipple (0 solid, 1 hollow, 5 hatched)
LAYERS = {
    (31, 0): ("#c8b400", 1),
    (1, 0): ("#00a000", 0),
    (5, 0): ("#d00000", 0),
    (128, 0): ("#e000e0", 5),
    (8, 0): ("#2050ff", 5),
    (10, 0): ("#a000c0", 5),
    (30, 0): ("#00a0a0", 5),
    (50, 0): ("#a06000", 5),
    (67, 0): ("#808080", 1),
    (36, 0): ("#806000", 1),
    (126, 0): ("#ff8080", 1),
    (134, 0): ("#40a040", 1),
    (189, 4): ("#000000", 1),
}


def plot(cell):
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        sys.exit(f"plot_layout: cannot read {gds} ({error}), run make layout first")
    if layout.top_cell() is None or layout.top_cell().name != cell:
        sys.exit(f"plot_layout: {gds} holds no {cell}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), (colour, stipple) in LAYERS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
    print(f"wrote {png}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        plot(name)
