# writes doc/core_layout.png from build/gds/core.gds, run by make picture after make layout
import os

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
SOURCE = os.path.join("build", "gds", "core.gds")
PICTURE = os.path.join("doc", "core_layout.png")

# the substrate and implant layers hide the devices at this size, so only drawn shapes above them are shown
SHOWN = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
         "MIM", "Vmim", "EmWind", "PolyRes", "SalBlock"}


def main():
    if not os.path.isfile(SOURCE):
        raise SystemExit(f"layout/picture.py: {SOURCE} is missing, run make layout first")
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(SOURCE, False)
    view.load_layer_props(os.path.join(KIT, "sg13g2.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_name in SHOWN or node.name.split(".")[0] in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    width = 1200
    view.save_image(PICTURE, width, int(width * box.height() / box.width()) + 40)
    print(f"wrote {PICTURE}")


main()
