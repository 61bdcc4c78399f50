# Kit-like cells for abutment attribution

import sys

import klayout.db as db

HEIGHT = 3.78
SITE = 0.48
LAYERS = {"activ": (1, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
          "boundary": (189, 4)}

layout = db.Layout()
layout.dbu = 0.001


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def kit_cell(name, sites, nwell_inset=-0.24):
    """A cell in the kit's row: rails, N+ tie under VDD and P+ tie under VSS over the full
    width, NWell from 1.75 to 4.17 (0.39 above the VDD edge), nwell_inset from each side edge."""
    width = sites * SITE
    cell = layout.create_cell(name)
    rect(cell, "boundary", 0, 0, width, HEIGHT)
    rect(cell, "metal1", 0, -0.22, width, 0.22)
    rect(cell, "metal1", 0, HEIGHT - 0.22, width, HEIGHT + 0.22)
    rect(cell, "nwell", nwell_inset, 1.75, width - nwell_inset, 4.17)
    rect(cell, "activ", 0, 3.63, width, 3.93)
    rect(cell, "activ", 0, -0.15, width, 0.15)
    rect(cell, "psd", -0.07, -0.18, width + 0.07, 0.18)
    for site in range(sites):
        x = site * SITE + 0.16
        rect(cell, "cont", x, HEIGHT - 0.08, x + 0.16, HEIGHT + 0.08)
        rect(cell, "cont", x, -0.08, x + 0.16, 0.08)
    return cell


# clean alone, with the kit's NWell overhang past both side edges
kit_cell("ab_kit_plain", 2)

# NWell cut back 0.21 inside both side edges, as on the recreated ebufn_2; alone, its N+ tie
# gives NW.d and NW.e at the side edges, up in the NWell above the VDD edge
kit_cell("ab_kit_cut", 3, 0.21)

# N+ Activ 0.15 apart (Act.b alone) and 0.05 from the right edge, so that the cell beside its
# mirror image breaks Act.b across the side edge too
close = kit_cell("ab_kit_close", 3)
rect(close, "activ", 0.49, 0.50, 0.79, 1.00)
rect(close, "activ", 0.94, 0.50, 1.39, 1.00)

print(f"kit-like cells: {', '.join(cell.name for cell in layout.top_cells())} in {sys.argv[1]}")
layout.write(sys.argv[1])
