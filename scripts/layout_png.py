#!/usr/bin/env python3
"""Render a GDS layout to a small PNG with the PDK's KLayout layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay


def layer_properties():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return path if path.exists() else None


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    properties = layer_properties()
    if properties:
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = max(200, round(width * 1.04 * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200, help="pixels; the height follows the layout")
    args = parser.parse_args()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    main()
