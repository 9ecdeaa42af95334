#!/usr/bin/env python3
# =============================================================================
# kit_wide_pair.py  Generated GDS: line pairs for the kit's M1.e-M5.e
# =============================================================================
import sys

import klayout.db as db

DBU = 0.001
RUN = 5.0
PITCH = 10.0

# metal        layer    wide   narrow  space
METALS = {
    "Metal1": ((8, 0),  0.40,  0.20,   0.20),
    "Metal2": ((10, 0), 0.40,  0.20,   0.23),
    "Metal3": ((30, 0), 0.40,  0.20,   0.23),
    "Metal4": ((50, 0), 0.40,  0.20,   0.23),
    "Metal5": ((67, 0), 0.40,  0.20,   0.23),
}

# lower and upper line of each pair, by the metal's width names or in um
PAIRS = (
    ("wide_wide",     "wide",   "wide"),
    ("broad_broad",   1.0,      1.0),
    ("wide_narrow",   "wide",   "narrow"),
    ("narrow_wide",   "narrow", "wide"),
    ("narrow_narrow", "narrow", "narrow"),
)


def box(x1, y1, x2, y2):
    return db.Box(*(int(round(value / DBU)) for value in (x1, y1, x2, y2)))


def main(path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("wide_pair")
    for row, (metal, (layer, wide, narrow, space)) in enumerate(METALS.items()):
        index = layout.layer(*layer)
        sizes = {"wide": wide, "narrow": narrow}
        y = row * PITCH
        for column, (name, lower, upper) in enumerate(PAIRS):
            lower, upper = sizes.get(lower, lower), sizes.get(upper, upper)
            x = column * PITCH
            top.shapes(index).insert(box(x, y, x + RUN, y + lower))
            top.shapes(index).insert(box(x, y + lower + space, x + RUN, y + lower + space + upper))
            print(f"{metal} {name}: {lower:g} um and {upper:g} um lines, {space:g} um apart, "
                  f"x {x:g} um, y {y:g} um")
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
