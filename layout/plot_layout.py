#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_layout.py   Generates doc/ring_active_layout.png from the layout
# -----------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = [
    ("nwell", 64, 20, "#c8c8c8"), ("diff", 65, 20, "#3aa23a"), ("tap", 65, 44, "#7ac97a"),
    ("poly", 66, 20, "#d02020"), ("li", 67, 20, "#9a60c8"), ("met1", 68, 20, "#2050e0"),
    ("met2", 69, 20, "#e070e0"), ("met3", 70, 20, "#20b0b0"), ("capm", 89, 44, "#f0a020"),
    ("met4", 71, 20, "#806040"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    for name, layer, datatype, color in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 5 if name in ("nwell", "capm", "met4", "met3") else 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    width = 1400
    height = int(width * box.height() / box.width() * 1.1) + 16
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
