"""Small PNG of the core layout, drawn from its GDS with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

KIT = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
SHOWN = {"Activ", "GatPoly", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1"}


def main(gds, png, width=640, height=640):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = any(layer.name.startswith(shown + ".drawing") or layer.name == shown for shown in SHOWN)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
