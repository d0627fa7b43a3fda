# Layout picture
# Usage: $PYTHON_EXE layout/render.py build/layout/inulo_core.gds doc/layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTHS = [1200, 1000, 800, 600]
LIMIT = 300_000


def main():
    source, target = sys.argv[1], sys.argv[2]
    if not os.path.exists(source):
        raise SystemExit(f"render: there is no {source}, the placed core that make layout writes")

    # read the placed core
    print(f"render: reading {source}")
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"render: {source} has {len(tops)} top cells, not one")
    top = tops[0]

    # view with the kit's layer properties, every level of the hierarchy shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                                       "sky130A.lyp"))
    view.active_cellview().cell = top
    view.max_hier()
    view.zoom_fit()

    # Write the picture, narrower until it fits in the limit, since hatching makes a dense core's PNG large.
    box = top.dbbox()
    for width in WIDTHS:
        height = int(width * box.height() / box.width()) + 40
        view.save_image(target, width, height)
        size = os.path.getsize(target)
        print(f"render: {target}, {top.name}, {width} x {height}, {size // 1000} kB")
        if size <= LIMIT:
            return
    raise SystemExit(f"render: {target} is still over {LIMIT // 1000} kB at {WIDTHS[-1]} px wide")

if __name__ == "__main__":
    main()
