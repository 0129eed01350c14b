# ============================================================================
# plot.py   writes doc/integrator_layout.png from the drawn integrator
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/integrator.gds"
PNG = "doc/integrator_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT = 1000, 900


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")

    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 0, 0, view.box(), False)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
