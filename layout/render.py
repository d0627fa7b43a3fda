# Layout picture
# Usage: $PYTHON_EXE layout/render.py build/layout doc/layout.png [cell ...]
# Places the drawn cells in two rows in one view and writes a PNG with the kit's layer colours.
import os
import sys

import klayout.db as db
import klayout.lay as lay

from draw import DRAWN

GAP = 10.0
WIDTH = 1200


def main():
    source, target = sys.argv[1], sys.argv[2]
    cells = sys.argv[3:] or DRAWN

    # read each drawn cell
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_cells")
    parts = []
    for name in cells:
        path = os.path.join(source, f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"render: there is no {path}")
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        parts.append(cell)

    # place them in two rows of about equal width, bottoms aligned in each row
    half = sum(cell.dbbox().width() + GAP for cell in parts) / 2
    rows, width = [[]], 0.0
    for cell in parts:
        if width >= half and len(rows) == 1:
            rows.append([])
            width = 0.0
        rows[-1].append(cell)
        width += cell.dbbox().width() + GAP
    y = 0.0
    for row in reversed(rows):
        x = 0.0
        for cell in row:
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
            x += box.width() + GAP
        y += max(cell.dbbox().height() for cell in row) + GAP

    # view with the kit's layer properties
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
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 40
    view.save_image(target, WIDTH, height)
    print(f"render: {target}, {WIDTH} x {height}")


if __name__ == "__main__":
    main()
