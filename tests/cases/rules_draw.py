# =============================================================================
# rules_draw.py : small GDS test layout from boxes on the command line
# =============================================================================

import sys

import klayout.db as db

NUMBERS = {
    "Activ":     (1, 0),
    "nSD":       (7, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "PWell":     (46, 21),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
    "IND":       (27, 0),
}

# Words after the file name are boxes "LAYER x1 y1 x2 y2" in um, where LAYER is
# a name above or "L/D". "child DX DY" puts the boxes after it into a subcell
# placed at DX DY, and "nocell" as the only word writes a library with no cell.
if len(sys.argv) < 2:
    sys.exit("usage: rules_draw.py OUT.gds [nocell | LAYER x1 y1 x2 y2 | child DX DY] ...")
target, words = sys.argv[1], sys.argv[2:]

layout = db.Layout()
layout.dbu = 0.001
if words != ["nocell"]:
    cell = layout.create_cell("rules_case")
    while words:
        if words[0] == "child":
            child = layout.create_cell(f"rules_part{layout.cells()}")
            offset = db.DTrans(float(words[1]), float(words[2]))
            cell.insert(db.DCellInstArray(child.cell_index(), offset))
            cell, words = child, words[3:]
            continue
        name, corners = words[0], [float(word) for word in words[1:5]]
        pair = NUMBERS[name] if name in NUMBERS else tuple(int(part) for part in name.split("/"))
        cell.shapes(layout.layer(*pair)).insert(db.DBox(*corners))
        words = words[5:]
layout.write(target)
