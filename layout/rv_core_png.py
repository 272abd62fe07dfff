"""Renders build/layout/rv_core.gds to a small PNG with the kit's KLayout colours.

    $PYTHON_EXE layout/rv_core_png.py [OUT.png] [width_px]    (default docs/rv_core_layout.png, 1200)
"""
import os
import sys
import klayout.lay as lay

out = sys.argv[1] if len(sys.argv) > 1 else "docs/rv_core_layout.png"
width = int(sys.argv[2]) if len(sys.argv) > 2 else 1200
view = lay.LayoutView()
view.load_layout("build/layout/rv_core.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(out, width, height, 0, 0, 0, box, False)
print(f"wrote {out}")
