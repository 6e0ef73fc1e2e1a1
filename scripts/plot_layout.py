# generates doc/lna_core_layout.png from the GDS that make layout writes (make layout_plot)
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/lna_core.gds"
PNG = "doc/lna_core_layout.png"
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
    (67, 0): ("#808080", 1),
    (36, 0): ("#806000", 1),
    (126, 0): ("#ff8080", 1),
}


def main():
    layout = db.Layout()
    try:
        layout.read(GDS)
    except RuntimeError as error:
        sys.exit(f"plot_layout: cannot read {GDS} ({error}), run make layout first")
    if layout.top_cell() is None or layout.top_cell().name != "lna_core":
        sys.exit(f"plot_layout: {GDS} holds no lna_core")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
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
    view.save_image(PNG, WIDTH, round(WIDTH * box.height() / box.width()))
    print(f"wrote {PNG}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
