# muxrow GDS merge
import argparse
import os
import sys

import klayout.db as db


def merge(def_path, map_path, lefs, gds_files, out_path, top):
    # read the routed DEF with empty cells in place of the LEF macros
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = map_path
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    layout = db.Layout()
    layout.read(def_path, options)

    # fill the cells from their own GDS
    for path in gds_files:
        layout.read(path)

    top_cell = layout.cell(top)
    if top_cell is None:
        raise SystemExit(f"merge: {def_path} holds no cell {top}")

    # every placed cell must have been drawn by its GDS
    empty = sorted(layout.cell(index).name
                   for index in top_cell.each_child_cell()
                   if layout.cell(index).is_empty() or layout.cell(index).is_ghost_cell())
    if empty:
        raise SystemExit("merge: no GDS for " + ", ".join(empty))

    # keep only the top and what it places
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top_cell.cell_index():
            cell.prune_cell()
    layout.write(out_path)
    print(f"merge: {out_path} with {top_cell.child_instances()} instances, cells from {len(gds_files)} GDS files")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--gds", action="append", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    merge(args.def_path, args.map, args.lef, args.gds, args.out, args.top)
    return 0


if __name__ == "__main__":
    sys.exit(main())
