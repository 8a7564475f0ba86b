#!/usr/bin/env python3
"""Renders doc/tobline_core.png, the drawn core, from build/gds/tobline_core.gds, and
doc/tobline_lsbd.png, one LSBD slice, from build/gds/tobline_lsbd.gds (both written by make gds),
with the kit's KLayout layer colours. Run from the project's root: $PYTHON_EXE doc/plot_layout.py
"""
import os
import klayout.lay as lay

GDS = "build/gds/tobline_core.gds"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# shown: wells, diffusion, poly, li, met1, met2, met3 (implants and cut layers would hide them)
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    print("wrote " + png)


render(GDS, "doc/tobline_core.png", 560, 700)
render("build/gds/tobline_lsbd.gds", "doc/tobline_lsbd.png", 260, 900)
