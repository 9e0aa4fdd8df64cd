"""Draws the routed munodt_logic into docs/plots/layout.png (generator of that plot; run by `make layout-plot`
with the kit's klayout module after flow/run):

    $PYTHON_EXE flow/plot_layout.py build/flow/results/asap7/munodt_logic/base/6_final.gds docs/plots/layout.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(gds, png, size=640):
    if not Path(gds).is_file():
        sys.exit(f"plot_layout: {gds} was not written; run flow/run first")
    layers = Path(os.environ.get("FLOW_HOME", "/nonexistent"), "platforms/asap7/KLayout/asap7.lyp")
    if not layers.is_file():
        sys.exit(f"plot_layout: no layer properties at {layers}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), size, size, 0, 0, 0, None, True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
