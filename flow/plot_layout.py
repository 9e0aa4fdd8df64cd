"""Draws the routed munodt_logic into doc/plots/layout.png (generator of that plot; run by `make flow`
with the kit's klayout module after flow/run):

    $PYTHON_EXE flow/plot_layout.py build/flow/results/asap7/munodt_logic/base/6_final.gds doc/plots/layout.png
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
    # routing only: the drawn metals M2 to M5 (datatype 0), everything else hidden, so the wires show
    shown = {"20/0": 0x3060d0, "30/0": 0xd03030, "40/0": 0x30a040, "50/0": 0xe09020}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        source = properties.source.split("@")[0]
        properties.visible = source in shown
        if source in shown:
            properties.fill_color = properties.frame_color = shown[source]
            properties.dither_pattern = 0          # solid
            properties.transparent = False
        view.set_layer_properties(layer, properties)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), size, size)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
