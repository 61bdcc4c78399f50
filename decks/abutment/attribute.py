# Abutment marker attribution

import argparse
import json
import sys

import klayout.db as db
import klayout.rdb as rdb

from build import PLACEMENTS, transform

# a marker equals a marker of the cell alone when every edge of its box, in the cell's
# coordinates, lies within this many um of the other's
TOLERANCE = 0.002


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
    """The junction of a tile nearest to a marker: side, vdd, vss, end beside a tap, or none
    when every junction is more than 1.0 away."""
    centre = box.center()
    candidates = [(abs(centre.y - tile["vdd"]), "vdd"), (abs(centre.y - tile["vss"]), "vss")]
    x_b, y_low, y_high = tile["side"]
    edges = [(x_b, y_low, y_high, "side")] + [(x, low, high, "end") for x, low, high in tile["ends"]]
    for x_edge, low, high, name in edges:
        if low <= centre.y <= high:
            candidates.append((abs(centre.x - x_edge), name))
    distance, name = min(candidates)
    return name if distance <= 1.0 else "none"


def corners(box):
    return [round(value, 3) for value in (box.left, box.bottom, box.right, box.top)]


def read_alone(path):
    """Markers of the cells alone, by cell, flip and rule, as boxes in the cell's coordinates."""
    try:
        alone = json.load(open(path))
    except (OSError, ValueError) as error:
        fail(f"markers alone {path} do not read: {error}")
    own = {}
    for name, entries in alone.items():
        for entry in entries:
            if len(entry) != 6 or entry[1] not in PLACEMENTS:
                fail(f"markers alone {path} hold an entry of {name} that is not RULE FLIP LEFT BOTTOM RIGHT TOP: {entry}")
            rule, flip, *edges = entry
            own.setdefault((name, flip, rule), []).append(edges)
    return own


def shown_alone(own, tile, widths, rule, box):
    """Whether a marker, taken back into a placed cell's coordinates, equals a marker of the same
    rule that the cell shows alone in the same flip."""
    for name, flip, x, y in tile["cells"]:
        local = corners(transform(flip, x, y, widths[name]).inverted() * box)
        for edges in own.get((name, flip, rule), []):
            if all(abs(value - other) <= TOLERANCE for value, other in zip(local, edges)):
                return True
    return False


def main():
    arguments = parse_arguments()
    try:
        index = json.load(open(arguments.index))
    except (OSError, ValueError) as error:
        fail(f"tile index {arguments.index} does not read: {error}")
    tiles = index["tiles"]
    widths = index["widths"]

    # markers of single cells: rule, flip and box in the cell's coordinates, by cell
    if arguments.write_alone:
        alone = {}
        for path in arguments.rdb:
            for rule, box, cell in markers(path):

                # a marker that the kit's deck leaves inside the cell is in its coordinates in every flip
                if cell != "abutment":
                    for flip in PLACEMENTS:
                        alone.setdefault(cell, []).append([rule, flip] + corners(box))
                    continue
                number = owner(index, box)
                if number is None:
                    fail(f"a marker of {rule} at {box} lies in no tile")
                name, flip, x, y = tiles[number]["cells"][0]
                local = transform(flip, x, y, widths[name]).inverted() * box
                alone.setdefault(name, []).append([rule, flip] + corners(local))
        json.dump(alone, open(arguments.write_alone, "w"))
        print(f"abutment attribution: {sum(len(v) for v in alone.values())} markers on {len(alone)} cells alone")
        return
    own = read_alone(arguments.alone) if arguments.alone else {}

    # each marker to the tile that holds it, and to the nearest shared edge
    lines = []
    for path in arguments.rdb:
        for rule, box, cell in markers(path):

            # a marker that the kit's deck leaves inside one cell comes from that cell alone
            if cell != "abutment":
                lines.append(f"marker {rule} cell -1 {cell} - {cell} - none {box.left:.3f} {box.bottom:.3f} "
                             f"{box.right:.3f} {box.top:.3f}")
                continue
            number = owner(index, box)
            if number is None:
                fail(f"a marker of {rule} at {box} lies in no tile")
            tile = tiles[number]
            where = junction(tile, box)

            # set apart a placed cell's own marker alone, but not one merged across a junction
            kind = "alone" if shown_alone(own, tile, widths, rule, box) else "pair"
            lines.append(f"marker {rule} {kind} {number} {tile['a']} {tile['flip_a']} {tile['b']} {tile['flip_b']} "
                         f"{where} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    with open(arguments.out, "w") as handle:
        handle.write(f"tiles {len(tiles)}\n")
        for line in lines:
            handle.write(line + "\n")
    print(f"abutment attribution: {len(lines)} markers over {len(tiles)} tiles")


if __name__ == "__main__":
    main()
