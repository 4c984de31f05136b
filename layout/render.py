"""Render a GDS to a PNG in the PDK's KLayout layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, cell=None, width=2000, height=1500):
    layout = db.Layout()
    layout.read(str(gds))
    tops = [top.name for top in layout.top_cells()]
    name = cell or (tops[0] if len(tops) == 1 else None)
    if name is None or not layout.has_cell(name):
        raise SystemExit(f"{gds}: name the cell to draw, one of {', '.join(tops) or 'none'}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.cellview(index).cell_name = name
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if not Path(png).is_file():
        raise SystemExit(f"KLayout wrote no {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="render.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="the cell to draw, if the file has more than one top cell")
    parser.add_argument("--width", type=int, default=2000)
    parser.add_argument("--height", type=int, default=1500)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.cell, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
