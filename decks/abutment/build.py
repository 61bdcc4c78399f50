# Abutment array builder

import argparse
import json
import math
import sys

import klayout.db as db


def parse_arguments():
    parser = argparse.ArgumentParser(description="Lay every ordered pair of row cells in every flip into one GDS.")
    parser.add_argument("--gds", action="append", required=True, help="GDS file of cells (repeatable)")
    parser.add_argument("--pairs", required=True, help="ordered pairs, one 'CELL_A CELL_B' per line")
    parser.add_argument("--template", required=True, help="template numbers as JSON")
    parser.add_argument("--tap", default="", help="tap cell at both row ends (none when empty)")
    parser.add_argument("--out", required=True, help="GDS to write")
    parser.add_argument("--index", required=True, help="tile index (JSON) to write")
    parser.add_argument("--alone", action="store_true", help="lay each cell of the pair list alone, once in each flip")
    parser.add_argument("--chunk", default="1/1", help="lay only part K of N of the tiles, as K/N")
    return parser.parse_args()


def fail(message):
    print(f"abutment builder: {message}", file=sys.stderr)
    sys.exit(1)


def read_pairs(path, known):
    try:
        lines = open(path).read().splitlines()
    except OSError:
        fail(f"pair list {path} is missing")
    pairs = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            fail(f"pair list {path} line {number} is garbled: {line}")
        for name in words:
            if name not in known:
                fail(f"pair list {path} line {number} names {name}, which no GDS holds")
        pairs.append(tuple(words))
    if not pairs:
        fail(f"pair list {path} holds no pair")
    return pairs


# the four flips of an ordered pair in the R0 row, and the flip of B in the MX rows
FLIPS = [("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY")]
ROW_FLIP = {"R0": "MX", "MY": "R180"}
PLACEMENTS = ("R0", "MY", "MX", "R180")


def transform(flip, x, y, width):
    """Place a cell of the given width with its boundary from x to x + width and its
    row from y, in the row's orientation."""
    if flip == "R0":
        return db.DTrans(db.DTrans.R0, db.DVector(x, y))
    if flip == "MY":
        return db.DTrans(db.DTrans.M90, db.DVector(x + width, y))
    if flip == "MX":
        return db.DTrans(db.DTrans.M0, db.DVector(x, y))
    if flip == "R180":
        return db.DTrans(db.DTrans.R180, db.DVector(x + width, y))
    raise ValueError(flip)


def main():
    arguments = parse_arguments()
    numbers = json.load(open(arguments.template))
    height = numbers["height"]

    # cells from the GDS files, each with its width from prBoundary
    target = db.Layout()
    target.dbu = 0.001
    widths = {}
    sources = {}
    for path in arguments.gds:
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            fail(f"GDS file {path} does not read: {error}")
        boundary_layer = layout.find_layer(189, 4)
        for cell in layout.top_cells():
            if boundary_layer is None:
                fail(f"cell {cell.name} in {path} has no prBoundary (189/4)")
            boundary = db.Region(cell.begin_shapes_rec(boundary_layer))
            if boundary.is_empty():
                fail(f"cell {cell.name} in {path} has no prBoundary (189/4)")
            copy = target.create_cell(cell.name)
            copy.copy_tree(cell)
            widths[cell.name] = boundary.bbox().width() * layout.dbu
            sources[cell.name] = copy
    if arguments.tap and arguments.tap not in widths:
        fail(f"no GDS holds the tap cell {arguments.tap}")
    pairs = read_pairs(arguments.pairs, widths)

    top = target.create_cell("abutment")
    layers = {name: target.layer(number, 0) for name, number in
              (("activ", 1000), ("poly", 1001), ("metal1", 1002), ("ties", 1003))}
    tap = arguments.tap
    tap_width = widths[tap] if tap else 0.0
    widest = max(widths[a] for pair in pairs for a in pair)
    pitch_x = 2 * tap_width + 2 * widest + 6.0
    pitch_y = 3 * height + 6.0

    # keep-out strips of a shared edge, and the tie boxes of a placed cell
    half = numbers["rail_width"] / 2.0

    def strip(layer, box):
        top.shapes(layers[layer]).insert(box)

    def ties(name, trans):
        width = widths[name]
        for inset, bottom, top_y in ((numbers["ntie_inset"], numbers["ntie_bottom"], numbers["ntie_top"]),
                                     (numbers["ptie_inset"], numbers["ptie_bottom"], numbers["ptie_psd_top"])):
            if width - 2 * inset > 0:
                strip("ties", trans * db.DBox(inset, bottom, width - inset, top_y))

    placed = []

    def place(name, flip, x, y):
        trans = transform(flip, x, y, widths[name])
        top.insert(db.DCellInstArray(sources[name].cell_index(), trans))
        ties(name, trans)
        placed.append([name, flip, x, y])

    # each cell alone in every flip that the pair tiles use, for the markers that it shows by itself
    if arguments.alone:
        names = sorted({name for pair in pairs for name in pair})
        single = [(name, flip) for name in names for flip in PLACEMENTS]
        columns = max(1, int(math.ceil(math.sqrt(len(single) * pitch_y / pitch_x))))
        tiles = []
        for index, (name, flip) in enumerate(single):
            x0 = (index % columns) * pitch_x
            y0 = (index // columns) * pitch_y + height
            placed = []
            place(name, flip, x0, y0 + height if flip in ("MX", "R180") else y0)
            tiles.append({"a": name, "b": name, "flip_a": flip, "flip_b": flip, "cells": placed,
                          "box": [x0 - 1.0, y0 - height - 1.0, x0 + widths[name] + 1.0, y0 + 2 * height + 1.0]})
        target.write(arguments.out)
        json.dump({"tiles": tiles, "height": height, "widths": widths, "columns": columns,
                   "pitch": [pitch_x, pitch_y]}, open(arguments.index, "w"), indent=0)
        print(f"abutment builder: {len(names)} cells alone in {len(PLACEMENTS)} flips in {arguments.out}")
        return

    # one tile per ordered pair and flip: row 0 holds A and B, the flipped rows above and
    # below hold B over and under A, with taps at every row end
    try:
        part, parts = (int(word) for word in arguments.chunk.split("/"))
        assert 1 <= part <= parts
    except (ValueError, AssertionError):
        fail(f"chunk {arguments.chunk} is not K/N")
    every = [(pair, flips) for pair in pairs for flips in FLIPS]
    size = int(math.ceil(len(every) / parts))
    chosen = every[(part - 1) * size:part * size]
    columns = max(1, int(math.ceil(math.sqrt(len(chosen) * pitch_y / pitch_x))))
    tiles = []
    for index, ((a, b), (flip_a, flip_b)) in enumerate(chosen):
        x0 = (index % columns) * pitch_x
        y0 = (index // columns) * pitch_y + height
        x_a = x0 + tap_width
        x_b = x_a + widths[a]
        x_end = x_b + widths[b]
        placed = []
        if tap:
            place(tap, "R0", x0, y0)
            place(tap, "R0", x_end, y0)
        place(a, flip_a, x_a, y0)
        place(b, flip_b, x_b, y0)
        for y_row, row_flip in ((y0 + 2 * height, ROW_FLIP[flip_b]), (y0, ROW_FLIP[flip_b])):
            if tap:
                place(tap, "MX", x0, y_row)
                place(tap, "MX", x_a + widths[b], y_row)
            place(b, row_flip, x_a, y_row)

        # the side edge, and the rails shared over the width that both cells cover
        k_active = numbers["active_keepout"]
        k_poly = numbers["poly_keepout"]
        k_metal = numbers["metal1_keepout"]
        strip("activ", db.DBox(x_b - k_active, y0, x_b + k_active, y0 + height))
        strip("poly", db.DBox(x_b - k_poly, y0, x_b + k_poly, y0 + height))
        strip("metal1", db.DBox(x_b - k_metal, y0 + half, x_b + k_metal, y0 + height - half))
        shared = x_a + min(widths[a], widths[b])
        k_vdd = numbers["poly_keepout_vdd"]
        for y_edge, k_rail in ((y0 + height, k_vdd), (y0, k_poly)):
            strip("activ", db.DBox(x_a, y_edge - k_active, shared, y_edge + k_active))
            strip("poly", db.DBox(x_a, y_edge - k_rail, shared, y_edge + k_rail))

        # junctions for attribution, with both rails over the whole tile and tap edges only with taps
        ends = []
        if tap:
            ends = [[x_a, y0 - height, y0 + 2 * height], [x_end, y0, y0 + height],
                    [x_a + widths[b], y0 - height, y0], [x_a + widths[b], y0 + height, y0 + 2 * height]]
        tiles.append({"a": a, "b": b, "flip_a": flip_a, "flip_b": flip_b, "cells": placed,
                      "box": [x0 - 1.0, y0 - height - 1.0, x_end + tap_width + 1.0, y0 + 2 * height + 1.0],
                      "side": [x_b, y0, y0 + height], "vdd": y0 + height, "vss": y0, "ends": ends})

    target.write(arguments.out)
    json.dump({"tiles": tiles, "height": height, "widths": widths, "columns": columns,
               "pitch": [pitch_x, pitch_y]}, open(arguments.index, "w"), indent=0)
    print(f"abutment builder: {len(pairs)} ordered pairs, {len(tiles)} tiles, {3 * len(tiles)} junctions in {arguments.out}")


if __name__ == "__main__":
    main()
