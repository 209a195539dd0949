# ------------------------------------------------------------------------
# rule_layouts.py  Small layouts for the own rule script's tests
# ------------------------------------------------------------------------
# Writes one GDS a case into the folder given. Each case holds an N+ area
# with a substrate tie beside it, and at most one broken rule.

import os
import sys

import klayout.db as db

ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)


def box(cell, layout, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def transistor_and_tie(cell, layout, length):
    box(cell, layout, ACTIV, 0, 0, length, 5)
    box(cell, layout, ACTIV, length + 5, 0, length + 7, 2)
    box(cell, layout, PSD, length + 4.7, -0.3, length + 7.3, 2.3)
    box(cell, layout, CONT, length + 5.92, 0.92, length + 6.08, 1.08)


def lines(cell, layout, layer, width, length, space, y=20):
    box(cell, layout, layer, 0, y, width, y + length)
    box(cell, layout, layer, width + space, y, 2 * width + space, y + length)


# case name: N+ length (um), then metal lines (layer, width, run, space)
CASES = {
    "lub_met":          (10, []),
    "lub_broken":       (40, []),
    "m1_met":           (10, [(METAL1, 2.0, 5.0, 0.25)]),
    "m1_broken":        (10, [(METAL1, 2.0, 5.0, 0.20)]),
    "m1_short_run_met": (10, [(METAL1, 2.0, 0.8, 0.20)]),
    "m3_met":           (10, [(METAL3, 1.0, 5.0, 0.26)]),
    "m3_broken":        (10, [(METAL3, 1.0, 5.0, 0.22)]),
    "m2_wide10_met":    (10, [(METAL2, 12.0, 20.0, 0.70)]),
    "m2_wide10_broken": (10, [(METAL2, 12.0, 20.0, 0.50)]),
    "tm2_met":          (10, [(TOPMETAL2, 6.0, 60.0, 5.5)]),
    "tm2_broken":       (10, [(TOPMETAL2, 6.0, 60.0, 4.0)]),
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, (length, metals) in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        transistor_and_tie(cell, layout, length)
        for layer, width, run, space in metals:
            lines(cell, layout, layer, width, run, space)
        layout.write(os.path.join(folder, f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
