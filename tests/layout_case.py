#!/usr/bin/env python3
# =============================================================================
# layout_case.py  Write the drawn test cases as GDS
# =============================================================================
import json
import sys

import klayout.db as db

DBU = 0.001


def box(corners):
    x1, y1, x2, y2 = (int(round(value / DBU)) for value in corners)
    return db.Box(x1, y1, x2, y2)


def draw(layout, cell, shapes, layers):
    for name, boxes in shapes.items():
        index = layout.layer(*layers[name])
        for corners in boxes:
            cell.shapes(index).insert(box(corners))


def pair_shapes(pair):
    """A wide line along x from the origin and a neighbour centred beside it."""
    width, length, neighbour = pair["width"], pair["length"], pair["neighbour"]
    run, space, side = pair["run"], pair["space"], pair["side"]
    start = (length - run) / 2
    if side in ("above", "right"):
        near = width + space
        boxes = [[0, 0, length, width], [start, near, start + run, near + neighbour]]
    else:
        boxes = [[0, 0, length, width], [start, -space - neighbour, start + run, -space]]

    # left and right are the same pair mirrored about the diagonal
    if side in ("left", "right"):
        boxes = [[y1, x1, y2, x2] for x1, y1, x2, y2 in boxes]
    return {pair["layer"]: boxes}


def write(cases, name, gds_path):
    case = cases["cases"][name]
    layers = cases["layers"]

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(case.get("cell", "pudl_core"))
    shapes = dict(case.get("shapes", {}))
    if "pair" in case:
        shapes.update(pair_shapes(case["pair"]))
    if case.get("base", True):
        for layer, boxes in cases["base"].items():
            shapes[layer] = boxes + shapes.get(layer, [])
    draw(layout, top, shapes, layers)

    # subcells, placed by offset in um, so the script must flatten
    for child_name, child_shapes in case.get("cells", {}).items():
        child = layout.create_cell(child_name)
        draw(layout, child, child_shapes, layers)
    for child_name, x, y in case.get("instances", []):
        child = layout.cell(child_name)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(box([x, y, x, y]).p1)))

    layout.write(gds_path)


def main(cases_path, folder, *names):
    with open(cases_path) as file:
        cases = json.load(file)
    for name in names or cases["cases"]:
        write(cases, name, f"{folder}/{name}.gds")


if __name__ == "__main__":
    main(*sys.argv[1:])
