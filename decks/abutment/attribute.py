# Abutment marker attribution

import argparse
import json
import sys

import klayout.db as db
import klayout.rdb as rdb

from build import transform


def parse_arguments():
    parser = argparse.ArgumentParser(description="Attribute every marker of the abutment array to its pair and junction.")
    parser.add_argument("--index", required=True, help="tile index of the builder")
    parser.add_argument("--rdb", action="append", required=True, help="marker database (repeatable)")
    parser.add_argument("--alone", default="", help="markers of the cells alone, as written by --write-alone")
    parser.add_argument("--write-alone", default="", help="write the markers of an array of single cells here")
    parser.add_argument("--out", required=True, help="report to write")
    return parser.parse_args()


def fail(message):
    print(f"abutment attribution: {message}", file=sys.stderr)
    sys.exit(1)


def markers(path):
    """Yield (rule, box, cell) for every item of a marker database, in um and in the
    coordinates of the cell that holds it."""
    database = rdb.ReportDatabase("")
    try:
        database.load(path)
    except RuntimeError as error:
        fail(f"marker database {path} does not read: {error}")
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).path().strip("'\"")
        boxes = []
        for value in item.each_value():
            for kind in ("box", "polygon", "edge_pair", "edge", "path"):
                if getattr(value, "is_" + kind)():
                    boxes.append(getattr(value, kind)().bbox())
                    break
        if not boxes:
            fail(f"an item of {rule} in {path} has no shape")
        box = boxes[0]
        for other in boxes[1:]:
            box = box + other
        yield rule, box, database.cell_by_id(item.cell_id()).name()


def owner(index, box):
    """The number of the tile that holds a marker, from the tile grid."""
    tiles = index["tiles"]
    pitch_x, pitch_y = index["pitch"]
    centre = box.center()
    column = int(centre.x // pitch_x)
    row = int((centre.y + pitch_y / 2 - 1.5 * index["height"]) // pitch_y)
    number = row * index["columns"] + column
    if 0 <= column < index["columns"] and 0 <= number < len(tiles) and db.DBox(*tiles[number]["box"]).contains(centre):
        return number
    return None


def junction(tile, box):
    """The shared edge of a tile nearest to a marker: side, vdd, vss, or end for the taps."""
    centre = box.center()
    x_b, y_low, y_high = tile["side"]
    candidates = []
    if y_low <= centre.y <= y_high:
        candidates.append((abs(centre.x - x_b), "side"))
    for name in ("vdd", "vss"):
        y_edge, x_left, x_right = tile[name]
        if x_left <= centre.x <= x_right:
            candidates.append((abs(centre.y - y_edge), name))
    if not candidates:
        return "end"
    distance, name = min(candidates)
    return name if distance <= 1.0 else "end"


def main():
    arguments = parse_arguments()
    try:
        index = json.load(open(arguments.index))
    except (OSError, ValueError) as error:
        fail(f"tile index {arguments.index} does not read: {error}")
    tiles = index["tiles"]
    height = index["height"]

    widths = index["widths"]

    # markers of single cells: rule and box relative to the cell, by cell
    if arguments.write_alone:
        alone = {}
        for path in arguments.rdb:
            for rule, box, cell in markers(path):
                if cell != "abutment":
                    alone.setdefault(cell, []).append([rule, None])
                    continue
                number = owner(index, box)
                if number is None:
                    fail(f"a marker of {rule} at {box} lies in no tile")
                name, flip, x, y = tiles[number]["cells"][0]
                alone.setdefault(name, []).append([rule, box.left - x, box.bottom - y, box.right - x, box.top - y])
        json.dump(alone, open(arguments.write_alone, "w"))
        print(f"abutment attribution: {sum(len(v) for v in alone.values())} markers on {len(alone)} cells alone")
        return
    alone = json.load(open(arguments.alone)) if arguments.alone else {}

    # each marker to the tile that holds it, and to the nearest shared edge
    lines = []
    for path in arguments.rdb:
        for rule, box, cell in markers(path):

            # a marker that the kit's deck leaves inside one cell comes from that cell alone
            if cell != "abutment":
                lines.append(f"marker {rule} cell -1 {cell} - {cell} - end {box.left:.3f} {box.bottom:.3f} "
                             f"{box.right:.3f} {box.top:.3f}")
                continue
            number = owner(index, box)
            if number is None:
                fail(f"a marker of {rule} at {box} lies in no tile")
            tile = tiles[number]
            where = junction(tile, box)
            # a marker where a placed cell shows the same rule alone; a rule that the kit's deck
            # left inside the cell alone is matched anywhere on the cell
            kind = "pair"
            for name, flip, x, y in tile["cells"]:
                trans = transform(flip, x, y, widths[name])
                for entry in alone.get(name, []):
                    area = db.DBox(0, 0, widths[name], height) if entry[1] is None else db.DBox(*entry[1:])
                    if entry[0] == rule and (trans * area).enlarged(0.01, 0.01).contains(box.center()):
                        kind = "alone"
            lines.append(f"marker {rule} {kind} {number} {tile['a']} {tile['flip_a']} {tile['b']} {tile['flip_b']} "
                         f"{where} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    with open(arguments.out, "w") as handle:
        handle.write(f"tiles {len(tiles)}\n")
        for line in lines:
            handle.write(line + "\n")
    print(f"abutment attribution: {len(lines)} markers over {len(tiles)} tiles")


if __name__ == "__main__":
    main()
