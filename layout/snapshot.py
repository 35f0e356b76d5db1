import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(gds, cell, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.active_cellview().cell_name = cell
    view.max_hier()

    # implants, markers and cut layers hide the devices at this scale
    hidden = {(93, 44), (94, 20), (95, 20), (66, 44), (67, 44), (235, 4), (81, 4)}
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype in (5, 16):
            layer.visible = False
    view.zoom_fit()
    view.save_image(png, 1800, 330)


if __name__ == "__main__":
    main(*sys.argv[1:4])
