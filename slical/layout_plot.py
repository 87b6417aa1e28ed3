"""PNG of a drawn cell, in the kit's layer colours. Runs under KLayout's Python ($PYTHON_EXE)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay


def main():
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("gds")
    arguments.add_argument("png")
    arguments.add_argument("--width", type=int, default=600)
    arguments.add_argument("--height", type=int, default=680)
    options = arguments.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    view.load_layer_props(str(kit / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(options.png, options.width, options.height)


if __name__ == "__main__":
    main()
