#!/usr/bin/env python3
# Inulo layout
# Usage: $PYTHON_EXE layout/draw.py [folder [cell ...]] writes folder/CELL.gds (default build/layout), each cell
# its own top cell, from layout/CELL.py.
import importlib
import os
import sys

import klayout.db as db

DRAWN = ["ea_stage1", "trim_dac", "ea_stage2", "miller_cap", "bias_ref", "pass_fb", "sa_latch", "supply_ok", "io_inv", "io_buf",
         "inulo_core"]


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    names = sys.argv[2:] or DRAWN
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(target, exist_ok=True)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        module = importlib.import_module(name)
        # a parent reads its leaves as drawn above
        for leaf in getattr(module, "LEAVES", []):
            part = db.Layout()
            part.read(os.path.join(target, f"{leaf}.gds"))
            layout.create_cell(leaf).copy_tree(part.cell(leaf))
        drawing = module.draw(layout)
        layout.write(os.path.join(target, f"{name}.gds"))
        print(f"{name}: {drawing.area():.0f} um2")


if __name__ == "__main__":
    main()
