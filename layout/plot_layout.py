#!/usr/bin/env python3
"""Render the drawn hot subarray to doc/hot_subarray_layout.png."""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "hot_subarray.gds"
PNG = ROOT / "doc" / "hot_subarray_layout.png"

# drawn layers, bottom up, with fill colours
STYLE = [
    ("nwell", "64/20", 0xd0d0d0), ("diff", "65/20", 0x40a040), ("tap", "65/44", 0x2f7f7f),
    ("lvtn", "125/44", 0xe0c000), ("poly", "66/20", 0xd03030), ("li", "67/20", 0x8060c0),
    ("met1", "68/20", 0x3070e0), ("met2", "69/20", 0xe070c0), ("met3", "70/20", 0x20c0c0),
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.clear_layers()
    for name, source, colour in STYLE:
        props = lay.LayerProperties()
        props.source = source
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2 if name in ("nwell", "lvtn") else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(PNG), 1600, 300)


if __name__ == "__main__":
    main()
