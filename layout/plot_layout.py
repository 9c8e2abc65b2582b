#----------------------------------------------------------------------
# plot_layout.py  picture of the drawn pump module
#----------------------------------------------------------------------
# Runs under $PYTHON_EXE, whose klayout module has the layout view.
import os
import sys

import klayout.lay as lay

GDS = "build/layout/pump_module.gds"
PNG = "doc/pump_module_layout.png"
LYP = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1400, 700)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
