# ============================================================================
# extblock.py   adds EXTBlock over the rppd bodies Magic writes
# ============================================================================

import sys

import klayout.db as db

# Magic's rppd cells lack EXTBlock (111/0), without which the kit's rule
# decks see no resistor. It is drawn over the gate poly with the kit's pSD
# margin (Rppd.b), as the kit's own PCell draws it.

MARGIN_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
margin = int(round(MARGIN_UM / layout.dbu))

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region(cell.shapes(poly)).bbox()
    if body.empty():
        sys.exit(f"extblock.py: {cell.name} in {path} has no gate poly")
    cell.shapes(extblock).insert(body.enlarged(margin, margin))
    count += 1

layout.write(path)
print(f"extblock.py: EXTBlock added to {count} rppd cells of {path}")
