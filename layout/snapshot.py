"""Generates doc/pumpcore_layout.png from build/gds/pumpcore.gds."""

import sys
from pathlib import Path

import klayout.lay as lay

from pumpcore import kit_layers

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 800

# drawn from the bottom up: layer, fill colour, dither pattern
SHOWN = [
    ("DNWELL", 0x9ab8d8, 2),
    ("NWELL", 0x7ab07a, 5),
    ("DIFF", 0x3cb043, 1),
    ("TAP", 0xc08040, 1),
    ("POLY", 0xd03030, 1),
    ("LI", 0x8a60c8, 9),
    ("MET1", 0x4060e0, 9),
    ("MET2", 0xc050c0, 10),
    ("MET3", 0x30a0a0, 11),
    ("CAPM", 0xe0c020, 12),
    ("MET4", 0x808080, 13),
]


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/pumpcore.gds"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/pumpcore_layout.png"
    if not source.is_file():
        sys.exit(f"snapshot: {source} is missing; run layout/pumpcore.py first")
    layers = kit_layers()

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.clear_layers()
    for name, colour, pattern in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = "{}/{}@1".format(*layers[name])
        node.name = name.lower()
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH, height)


if __name__ == "__main__":
    main()
