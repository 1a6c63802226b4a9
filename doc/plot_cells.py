# Layout pictures of the library cells

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

from abbmatchcells import draw, library, views
from abbmatchcells.blocks import vco

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1200


def picture(name, folder, properties):
    """Draw one cell with the PDK's layer colours and save it as a PNG."""
    primitive = views.LAYOUTS[name](vco.load()) if name in views.LAYOUTS else library.build(name)
    gds = folder / f"{name}.gds"
    draw.write_gds(primitive.layout, primitive.cell, gds)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    target = folder / f"{name}.png"
    box = primitive.cell.bbox()
    height = max(300, min(1400, round(WIDTH * box.height() / box.width())))
    view.save_image(str(target), WIDTH, height)
    gds.unlink()
    print(f"plot: {target}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/plot_cells.py")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    parser.add_argument("cells", nargs="*",
                        default=["nfet_mirror_114", "nfet_cc_pair", "delay_stage", "delay_bias", "vco_end",
                                 "delay_stage_least", "delay_stage_most"])
    options = parser.parse_args(argv)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not properties.is_file():
        print(f"plot: no layer properties at {properties}", file=sys.stderr)
        return 1
    folder = pathlib.Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in options.cells:
        picture(name, folder, properties)
    return 0


if __name__ == "__main__":
    sys.exit(main())
