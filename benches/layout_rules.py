#!/usr/bin/env python3
# =============================================================================
# layout_rules.py  Substrate tie distance and wide-metal spacing
# =============================================================================
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

# GDS layer and datatype, from the kit's layer map
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# rule, layer, width above, run above, space (um)
SPACING_RULES = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.00, 10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.00, 10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.00, 10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.00, 10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.00, 10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.00, 50.0, 5.00),
]

# Neighbours are searched this far beyond the required space, so a larger
# margin is printed as this value.
SEARCH_UM = 2.0

# The tie reach is a 256-gon inscribed in the circle, which reads at most
# 2 nm long at 20 um, and the bisection stops within 2 nm more.
CIRCLE_POINTS = 256
BISECTION_UM  = 0.002


class LayoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

class Flat:
    def __init__(self, gds, top_name):
        if not gds.is_file():
            raise LayoutError(f"no GDS file at {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise LayoutError(f"cannot read {gds}: {error}") from None
        self.top = self.layout.cell(top_name)
        if self.top is None:
            names = ", ".join(sorted(cell.name for cell in self.layout.top_cells())) or "none"
            raise LayoutError(f"{gds} has no cell {top_name} (top cells: {names})")
        if self.top.bbox().empty():
            raise LayoutError(f"cell {top_name} in {gds} is empty")
        self.name = top_name
        self.dbu = self.layout.dbu

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def required(self, name):
        found = self.region(name)
        if found.is_empty():
            layer, datatype = LAYERS[name]
            raise LayoutError(f"cell {self.name} has no {name} ({layer}/{datatype}) shapes")
        return found

    def units(self, microns):
        return int(round(microns / self.dbu))

    def place(self, box):
        centre = box.center()
        return f"x {centre.x * self.dbu:.3f} y {centre.y * self.dbu:.3f} um"


# -----------------------------------------------------------------------------
# LU.b: N+ active outside an n-well to the nearest substrate tie
# -----------------------------------------------------------------------------

def latchup_regions(flat):
    activ = flat.required("Activ")

    # well and implant derivations of the kit's latch-up deck
    digisub = flat.region("DigiSub")
    digisub_gap = digisub - digisub.sized(-max(1, flat.units(0.001)))
    pwell = db.Region(flat.top.bbox()) - flat.region("PWell.block") - flat.region("NWell") - digisub_gap
    psd = flat.region("pSD")
    nplus = (activ - (psd + flat.region("nSD.block"))) & pwell
    ties = (activ & psd) & pwell

    if nplus.is_empty():
        raise LayoutError(f"cell {flat.name} has no N+ active outside an n-well")
    if ties.is_empty():
        raise LayoutError(f"cell {flat.name} has no substrate tie (P+ active outside an n-well)")
    return nplus, ties


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def beyond(nplus, ties, radius):
    return nplus - ties.minkowski_sum(circle(radius))


def tie_distance(flat):
    """Largest distance from any point of N+ to a tie, by bisection on the tie reach."""
    nplus, ties = latchup_regions(flat)

    box = flat.top.bbox()
    low, high = 0, int(1.01 * math.hypot(box.width(), box.height())) + 1
    farthest = nplus
    while high - low > max(1, flat.units(BISECTION_UM)):
        middle = (low + high) // 2
        left = beyond(nplus, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, farthest = middle, left

    return high * flat.dbu, flat.place(next(farthest.each()).bbox())


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

def lines(region):
    # The property must be a dict. A bare integer is read as the id of a
    # property set that does not exist, and KLayout crashes on it.
    tagged = db.Region()
    for index, polygon in enumerate(region.each()):
        tagged.insert(db.PolygonWithProperties(polygon, {"line": index}))
    return tagged


def spacing_margin(flat):
    """Smallest space less the required space beside a wide line, over every rule."""
    flat.required("Metal1")
    worst = (SEARCH_UM, None)
    inductor = flat.region("IND")

    for rule, layer, width, run, space in SPACING_RULES:
        metal = flat.region(layer)
        if metal.is_empty():
            continue

        # Every merged shape is tagged as its own line and only pairs of two
        # lines are measured. Untagged, a wide line's own edge shields its
        # neighbour, and two wide lines side by side are never measured.
        metal = lines(metal)
        source = metal.not_(inductor, db.Region.NoPropertyConstraint) if layer == "TopMetal2" else metal
        half = flat.units(width / 2)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        pairs = metal.separation_check(wide, flat.units(space + SEARCH_UM), False, db.Metrics.Euclidian,
                                       None, flat.units(run) + 1, None, True, db.Region.NoOppositeFilter,
                                       db.Region.NoRectFilter, False, db.Region.DifferentPropertiesConstraint)
        for pair in pairs.each():
            margin = pair.distance() * flat.dbu - space
            if margin < worst[0]:
                where = (f"{rule} on {layer}, space {pair.distance() * flat.dbu:.3f} um against "
                         f"{space:.2f} um, at {flat.place(pair.bbox())}")
                worst = (margin, where)

    return worst


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing on a GDS.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/pudl_core.gds"))
    parser.add_argument("--top", default="pudl_core")
    arguments = parser.parse_args(argv)

    try:
        flat = Flat(Path(arguments.gds), arguments.top)
        distance, farthest = tie_distance(flat)
        margin, where = spacing_margin(flat)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"layout_rules: measurement failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"farthest N+ from a substrate tie at {farthest}")
    print(f"lub_distance_um = {distance:.3f}")
    if where is None:
        print(f"no wide line has a neighbour within {SEARCH_UM:.1f} um beyond its required space")
    else:
        print(f"smallest spacing margin {where}")
    print(f"spacing_margin_um = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
