"""PNG of a drawn cell with the kit's layer colours, for the datasheet (run with $PYTHON_EXE, which has klayout)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("layout_plot: PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for needed in (arguments.gds, properties):
        if not needed.is_file():
            sys.exit(f"layout_plot: {needed} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, arguments.height)
    if not arguments.png.is_file() or arguments.png.stat().st_size == 0:
        sys.exit(f"layout_plot: {arguments.png} was not written")


if __name__ == "__main__":
    main()
