# ============================================================================
# layout_rules.py   latch-up reach and wide-metal spacing of a GDS
# ============================================================================

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------
# Values in um, from the SG13G2 layout rules, sections 5.16, 5.17, 5.25 and
# 7.2. A wide line is one wider than "width", a run counts when longer than
# "run", and "space" is the smallest legal distance. TopMetal2 inside an IND
# region is left out, as the rule says.

LATCHUP_REACH = 20.0

WIDE_RULES = [
    # layer        figure                   width  run   space
    ("Metal1",    "wide_space_metal1",     0.30,  1.0,  0.22),
    ("Metal1",    "wide_space_metal1",     10.0,  10.0, 0.60),
    ("Metal2",    "wide_space_metal2",     0.39,  1.0,  0.24),
    ("Metal2",    "wide_space_metal2",     10.0,  10.0, 0.60),
    ("Metal3",    "wide_space_metal3",     0.39,  1.0,  0.24),
    ("Metal3",    "wide_space_metal3",     10.0,  10.0, 0.60),
    ("Metal4",    "wide_space_metal4",     0.39,  1.0,  0.24),
    ("Metal4",    "wide_space_metal4",     10.0,  10.0, 0.60),
    ("Metal5",    "wide_space_metal5",     0.39,  1.0,  0.24),
    ("Metal5",    "wide_space_metal5",     10.0,  10.0, 0.60),
    ("TopMetal2", "wide_space_topmetal2",  5.0,   50.0, 5.00),
]

LAYER_NAMES = [
    "Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
    "Cont.drawing", "IND.drawing", "Metal1.drawing", "Metal2.drawing",
    "Metal3.drawing", "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing",
]

CIRCLE_POINTS = 128


# ----------------------------------------------------------------------------
# Kit layer table
# ----------------------------------------------------------------------------

def kit_layers():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    table = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(table):
        raise CheckError(f"no layer table of ihp-sg13g2 at {table}")

    try:
        tree = ElementTree.parse(table)
    except ElementTree.ParseError as error:
        raise CheckError(f"cannot read the layer table {table}: {error}")

    found = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name in LAYER_NAMES and source:
            layer, datatype = source.split("@")[0].strip().split("/")
            found[name] = (int(layer), int(datatype))

    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise CheckError(f"layer table {table} lacks {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def load(path, top_name):
    if not os.path.exists(path):
        raise CheckError(f"{path} does not exist")
    if not os.path.isfile(path):
        raise CheckError(f"{path} is not a file")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path} is empty")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        first_line = (str(error).splitlines() or ["no reason given"])[0]
        raise CheckError(f"cannot read {path}: {first_line}")

    tops = [cell.name for cell in layout.top_cells()]
    if top_name is None:
        if not tops:
            raise CheckError(f"{path} holds no cells")
        if len(tops) > 1:
            raise CheckError(f"{path} has {len(tops)} top cells ({', '.join(sorted(tops))}), name one with --top")
        top = layout.cell(tops[0])
    else:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path} has no cell {top_name}")

    if top.bbox().empty():
        raise CheckError(f"cell {top.name} of {path} holds no shapes")
    return layout, top


def region(layout, top, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# ----------------------------------------------------------------------------
# LU.b reach
# ----------------------------------------------------------------------------
# A tie must hold a contact, and every point of an N+ area is measured, so
# a long area with one end near a tie still fails at its far end. The kit's
# deck asks neither. Ties are grown by a 128-point polygon circle with its
# corners on the radius, which falls at most 6 nm short between corners.

def latchup(layout, top, layers):
    dbu = layout.dbu
    activ = region(layout, top, layers, "Activ.drawing")
    psd = region(layout, top, layers, "pSD.drawing")
    nsd_block = region(layout, top, layers, "nSD.block")
    nwell = region(layout, top, layers, "NWell.drawing")
    pwell_block = region(layout, top, layers, "PWell.block")
    contacts = region(layout, top, layers, "Cont.drawing")

    outside_pwell = nwell + pwell_block
    nplus = (activ - psd - nsd_block) - outside_pwell
    ties = ((activ & psd) - outside_pwell).interacting(contacts)

    radius = LATCHUP_REACH / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)])
    reached = ties.minkowski_sum(circle) + ties
    reached.merge()

    beyond = nplus - reached
    beyond.merge()
    return beyond.count()


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
# A wide line is checked against the narrow rest of the layer and against
# the other wide lines in two steps. A single separation check of the layer
# against its own wide part misses a gap between two wide lines, because the
# coincident edges shield each other. Markers of both rules of a layer are
# merged before counting, so one gap that breaks both counts once.

def wide_spacing(layout, top, layers):
    dbu = layout.dbu
    counts = {}
    markers = {}
    for layer, figure, width, run, space in WIDE_RULES:
        metal = region(layout, top, layers, f"{layer}.drawing")
        lines = metal
        if layer == "TopMetal2":
            lines = metal - region(layout, top, layers, "IND.drawing")

        half = round(width / dbu / 2)
        wide = lines.sized(-half).sized(half)
        narrow = metal - wide
        distance = round(space / dbu)
        longer = round(run / dbu) + 1
        pairs = narrow.separation_check(wide, distance, min_projection=longer)
        pairs += wide.space_check(distance, min_projection=longer)

        found = markers.setdefault(figure, db.Region())
        found += pairs.polygons(1)

    for figure, found in markers.items():
        found.merge()
        counts[figure] = found.count()
    return counts


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="layout_rules.py")
    parser.add_argument("gds")
    parser.add_argument("--top")
    arguments = parser.parse_args()

    try:
        layers = kit_layers()
        layout, top = load(arguments.gds, arguments.top)
        latchup_count = latchup(layout, top, layers)
        wide_counts = wide_spacing(layout, top, layers)
    except CheckError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    print(f"latchup_violations = {latchup_count}")
    print(f"wide_space_violations = {sum(wide_counts.values())}")
    for figure, count in wide_counts.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
