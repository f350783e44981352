"""The routed logic as a PNG, from the flow's GDS, routing metals only. Runs under KLayout's Python."""

import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
HEIGHT = 900

# ASAP7 GDS layer numbers of the routing metals
LAYERS = (("M1", 19, 0x4a7fd0), ("M2", 20, 0xd04a4a), ("M3", 30, 0x3da35a), ("M4", 40, 0xd0a030),
          ("M5", 50, 0x8a4ad0), ("M6", 60, 0x30b0c0), ("M7", 70, 0x707070))
SOLID = 0
HATCHED = 5


def properties(name, layer, colour, pattern):
    entry = lay.LayerPropertiesNode()
    entry.name = name
    entry.source = f"{layer}/0@1"
    entry.fill_color = colour
    entry.frame_color = colour
    entry.dither_pattern = pattern
    return entry


def render(gds, target):
    if not Path(gds).is_file():
        raise SystemExit(f"layout_png: no {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, colour in LAYERS:
        view.insert_layer(view.end_layers(), properties(name, layer, colour, HATCHED if layer > 20 else SOLID))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(target), WIDTH, HEIGHT)
    if not Path(target).is_file() or Path(target).stat().st_size == 0:
        raise SystemExit(f"layout_png: KLayout wrote no {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py GDS PNG")
    render(*sys.argv[1:])
