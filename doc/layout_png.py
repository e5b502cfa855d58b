# Generates the layout pictures doc/CELL.png from build/layout/CELL.gds: $PYTHON_EXE doc/layout_png.py cap_bank [ota]
import os
import sys
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

for cell in sys.argv[1:]:
    gds = os.path.join(root, "build", "layout", cell + ".gds")
    if not os.path.exists(gds):
        sys.exit(f"layout_png: {gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(root, "doc", cell + ".png"), 700, 700)
