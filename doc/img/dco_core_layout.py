#!/usr/bin/env python3
"""DCO core layout plot"""
# Run with KLayout's Python: $PYTHON_EXE doc/img/dco_core_layout.py (after make layout).
# Writes doc/img/dco_core_layout.png from build/gds/dco_core.gds in the kit's layer colours.

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
GDS = ROOT / "build/gds/dco_core.gds"
PNG = ROOT / "doc/img/dco_core_layout.png"
COLOURS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    for path in (GDS, COLOURS):
        if not path.is_file():
            sys.exit(f"dco_core_layout: {path} is missing")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(COLOURS))

    # drawing layers only, no labels or implants
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    print(f"dco_core_layout: writing {PNG.relative_to(ROOT)}")
    view.save_image(str(PNG), 900, 1500)
    print(f"dco_core_layout: {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
