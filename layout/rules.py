# ------------------------------------------------------------------------
# rules.py  Own measurement of LU.b and wide-metal spacing
# ------------------------------------------------------------------------

import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------
# Layers and limits
# ------------------------------------------------------------------------
ACTIV       = (1, 0)
CONT        = (6, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0

# name, layer, wider than (um), run above (um), space (um)
WIDE_RULES = [
    ("M1.wide",    (8, 0),   0.30,  1.0,  0.22),
    ("M2.wide",    (10, 0),  0.39,  1.0,  0.24),
    ("M3.wide",    (30, 0),  0.39,  1.0,  0.24),
    ("M4.wide",    (50, 0),  0.39,  1.0,  0.24),
    ("M5.wide",    (67, 0),  0.39,  1.0,  0.24),
    ("M1.wide10",  (8, 0),  10.0,  10.0,  0.60),
    ("M2.wide10",  (10, 0), 10.0,  10.0,  0.60),
    ("M3.wide10",  (30, 0), 10.0,  10.0,  0.60),
    ("M4.wide10",  (50, 0), 10.0,  10.0,  0.60),
    ("M5.wide10",  (67, 0), 10.0,  10.0,  0.60),
    ("TM2.wide",   (134, 0), 5.0,  50.0,  5.00),
]

# Neighbours are searched out to this multiple of the limit, for the margin
SEARCH = 3.0


class Layout:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, microns):
        return int(round(microns / self.dbu))


# ------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------
def disc(layout, radius_um, points=64):
    # Vertices on the circle, so the polygon lies inside it and the reach
    # it grants is never more than the radius.
    radius = layout.units(radius_um)
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup(layout):
    activ = layout.region(ACTIV)
    well = layout.region(NWELL) + layout.region(PWELL_BLOCK)
    psd = layout.region(PSD)
    n_plus = (activ - psd) - well
    ties = ((activ & psd) - well).interacting(layout.region(CONT))
    if n_plus.is_empty():
        return ("LU.b", None, "no N+ area outside a well", True)
    if ties.is_empty():
        return ("LU.b", math.inf, "no substrate tie", False)

    def covered(reach_um):
        return (n_plus - ties.minkowski_sum(disc(layout, reach_um))).is_empty()

    low, high = 0.0, TIE_REACH_UM
    if not covered(high):
        high = 4 * TIE_REACH_UM
        while not covered(high) and high < 1000:
            high *= 2
    for _ in range(12):
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    passed = covered(TIE_REACH_UM)
    return ("LU.b", high, f"farthest N+ from a substrate tie, limit {TIE_REACH_UM:g} um", passed)


# ------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------
def wide_space(layout, name, layer, width_um, run_um, space_um):
    metal = layout.region(layer)
    half = layout.units(width_um / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return (name, None, f"no metal wider than {width_um:g} um", True)
    pairs = metal.space_check(layout.units(SEARCH * space_um), False, db.Metrics.Projection,
                              None, layout.units(run_um) + 1, None)
    nearest = None
    for pair in pairs.each():
        edges = db.Edges([pair.first, pair.second])
        if edges.interacting(wide).is_empty():
            continue
        distance = pair.distance() * layout.dbu
        nearest = distance if nearest is None else min(nearest, distance)
    about = f"space beside metal wider than {width_um:g} um over a run above {run_um:g} um, limit {space_um:g} um"
    if nearest is None:
        return (name, None, f"{about}, none nearer than {SEARCH * space_um:g} um", True)
    return (name, nearest, about, nearest >= space_um - 0.5 * layout.dbu)


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py GDS", file=sys.stderr)
        return 2
    try:
        layout = Layout(argv[1])
    except Exception as error:
        print(f"rules: cannot read {argv[1]}: {error}", file=sys.stderr)
        return 2
    if layout.region(ACTIV).is_empty():
        print(f"rules: {argv[1]} has no active area, so there is nothing to judge", file=sys.stderr)
        return 2

    results = [latchup(layout)] + [wide_space(layout, *rule) for rule in WIDE_RULES]
    failed = 0
    for name, figure, about, passed in results:
        shown = "none" if figure is None else f"{figure:.3f} um"
        print(f"{'pass' if passed else 'FAIL'}  {name:<10} {shown:>11}  {about}")
        failed += not passed
    print(f"rules: {len(results) - failed} met, {failed} broken")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
