# =============================================================================
# rules.py : LU.b and wide-line spacing on drawn GDS blocks
# =============================================================================

import math
import os
import re
import sys
import xml.etree.ElementTree as tree

import klayout.db as db

# -----------------------------------------------------------------------------
# Kit layers and limits
# -----------------------------------------------------------------------------
TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LAYERS = {
    "Activ.drawing":     (1, 0),
    "nSD.block":         (7, 21),
    "pSD.drawing":       (14, 0),
    "NWell.drawing":     (31, 0),
    "PWell.block":       (46, 21),
    "DigiSub.drawing":   (60, 0),
    "Metal1.drawing":    (8, 0),
    "Metal2.drawing":    (10, 0),
    "Metal3.drawing":    (30, 0),
    "Metal4.drawing":    (50, 0),
    "Metal5.drawing":    (67, 0),
    "TopMetal2.drawing": (134, 0),
    "IND.drawing":       (27, 0),
}

TIE_REACH = 20.0
CIRCLE    = 256
HALVINGS  = 30

# rule, layer, width above, run above, least space (um)
SPACING = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00),
]


def fail(text):
    sys.exit(f"rules.py: {text}")


# -----------------------------------------------------------------------------
# Layer map
# -----------------------------------------------------------------------------
def kit_layers():
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    path = os.path.join(os.environ["PDK_ROOT"], TABLE)
    try:
        nodes = tree.parse(path).iter()
    except (OSError, tree.ParseError) as error:
        fail(f"can't read the kit's layer table {path}: {error}")
    known = {}
    for node in nodes:
        name, source = node.findtext("name"), node.findtext("source")
        found = re.match(r"(\d+)/(\d+)", source or "")
        if name and found:
            known[name] = (int(found[1]), int(found[2]))
    for name, pair in LAYERS.items():
        if known.get(name) != pair:
            fail(f"layer map mismatch: {name} is {known.get(name)} in {path}, {pair} here")
    return set(known.values())


# -----------------------------------------------------------------------------
# Reading a block
# -----------------------------------------------------------------------------
def load(path, known):
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if head != b"\x00\x06\x00\x02":
        fail(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, one expected")
    strange = sorted(f"{info.layer}/{info.datatype}" for info in layout.layer_infos()
                     if (info.layer, info.datatype) not in known)
    if strange:
        fail(f"layer map mismatch: {path} holds layers {', '.join(strange)} that the kit does not define")
    if tops[0].bbox().empty():
        fail(f"{path} is empty")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def box_um(box, dbu):
    return " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
# The kit grows the ties in octagon steps of 0.5 um. A polygon inscribed in the
# circle is used here instead, so the reach is the true distance, never more.
# The circle is swept along the outline by hand, a circle at each corner and a
# band along each edge, since minkowski_sum is 50 times slower on a guard ring.
def grown(ties, reach):
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / CIRCLE)),
                                  round(reach * math.sin(2 * math.pi * k / CIRCLE))) for k in range(CIRCLE)])
    swept = ties.dup()
    for edge in ties.edges().each():
        normal = db.Vector(round(-edge.dy() * reach / edge.length()), round(edge.dx() * reach / edge.length()))
        swept.insert(circle.moved(edge.p1.x, edge.p1.y))
        swept.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
    return swept.merged()


def latchup(layout, top, lines):
    dbu = layout.dbu
    layer = {name: region(layout, top, name) for name in LAYERS}

    # Derived areas follow the kit. Its N+ Activ is Activ outside pSD and
    # nSD:block, so the drawn nSD layer plays no part.
    digisub = layer["DigiSub.drawing"]
    pwell = db.Region(top.bbox()) - layer["PWell.block"] - layer["NWell.drawing"] \
        - (digisub - digisub.sized(-1))
    activ = layer["Activ.drawing"]
    nplus = (activ - (layer["pSD.drawing"] | layer["nSD.block"])) & pwell
    ties = activ & layer["pSD.drawing"] & pwell

    # parts beyond reach
    far = nplus - grown(ties, TIE_REACH / dbu) if not ties.is_empty() else nplus
    for part in far.each():
        lines.append(f"violation LU.b Activ {box_um(part.bbox(), dbu)} more than {TIE_REACH:g} um from a substrate tie")

    # worst distance by bisection
    if nplus.is_empty():
        worst = 0.0
    elif ties.is_empty():
        worst = math.inf
    else:
        extent = (nplus + ties).bbox()
        low, high = 0.0, math.hypot(extent.width(), extent.height())
        for _ in range(HALVINGS):
            middle = (low + high) / 2
            if (nplus - grown(ties, middle)).is_empty():
                high = middle
            else:
                low = middle
        worst = high * dbu
    return far.count(), worst


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------
def spacing(layout, top, lines):
    dbu = layout.dbu
    count, shortfall = 0, 0.0
    for rule, name, width, run, space in SPACING:
        metal = region(layout, top, f"{name}.drawing")
        judged = metal - region(layout, top, "IND.drawing") if name == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = judged.sized(-half).sized(half)

        # The kit checks all metal against the wide part, which misses a notch
        # within one polygon. The wide part is checked against itself, notches
        # included, and the rest of the metal against the wide part.
        limits = (False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None)
        pairs = wide.space_check(round(space / dbu), *limits) \
            + (metal - wide).separation_check(wide, round(space / dbu), *limits)
        for marker in pairs.polygons().merged().each():
            found = min(pair.distance() for pair in pairs.interacting(db.Region(marker)).each()) * dbu
            lines.append(f"violation {rule} {name} {box_um(marker.bbox(), dbu)} space {found:.3f} below {space:g} um")
            count += 1
            shortfall = max(shortfall, space - found)
    return count, shortfall


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def figures(lines, violations, worst, wide, shortfall):
    lines += [f"lub_violations          = {violations}",
              f"lub_worst_um            = {worst:.3f}",
              f"wide_space_violations   = {wide}",
              f"wide_space_shortfall_um = {shortfall:.3f}"]


if len(sys.argv) < 2:
    fail("usage: rules.py LAYOUT.gds ...")
known = kit_layers()
blocks = [(path, *load(path, known)) for path in sys.argv[1:]]

lines, totals = [], [0, 0.0, 0, 0.0]
for path, layout, top in blocks:
    lines.append(f"file {path} cell {top.name}")
    violations, worst = latchup(layout, top, lines)
    wide, shortfall = spacing(layout, top, lines)
    figures(lines, violations, worst, wide, shortfall)
    totals = [totals[0] + violations, max(totals[1], worst), totals[2] + wide, max(totals[3], shortfall)]

lines.append("total")
figures(lines, *totals)
print("\n".join(lines))
