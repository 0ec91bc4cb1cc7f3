"""Renders a GDS of the core to a small PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds/core.gds")
    parser.add_argument("--png", type=Path, default=ROOT / "doc/layout_core.png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        raise SystemExit(f"plot.py: no layout at {arguments.gds}")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds))
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    if arguments.box:
        import klayout.db as db
        view.zoom_box(db.DBox(*arguments.box))
    else:
        view.zoom_fit()
    box = view.box()
    height = max(100, int(arguments.width * box.height() / box.width()))
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
