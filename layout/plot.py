#!/usr/bin/env python3
import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/gds/ring.gds", True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image("doc/ring_layout.png", 1000, 1000)
