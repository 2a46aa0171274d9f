"""Picture of the drawn bridge for the notes: $PYTHON_EXE layout/plot_bridge.py build/gouvel_bridge.gds doc/bridge_layout.png"""
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(sys.argv[2], 640, 800)
