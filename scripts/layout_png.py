"""Render a drawn cell's GDS to a small PNG for the docs (KLayout, headless).

Usage: python3 scripts/layout_png.py build/layout/scamp.gds doc/scamp-layout.png
Layer colours from the kit's KLayout layer properties under $PDK_ROOT. Needs
the klayout Python module ($PYTHON_EXE on this machine has it).
"""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=700):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lyp = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
