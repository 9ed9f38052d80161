#!/usr/bin/env python3
"""Writes a small PNG of a drawn cell with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()
    if not args.gds.is_file():
        raise SystemExit(f"error: no layout at {args.gds}; run make layout first")
    if not PROPERTIES.is_file():
        raise SystemExit(f"error: no layer properties at {PROPERTIES}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Height follows the cell's aspect ratio so that no side is wasted.
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"{args.png}: {args.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
