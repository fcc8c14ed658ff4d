# ============================================================================
# make_gds_cases.py   writes the GDS cases of the layout rule tests
# ============================================================================

import os
import re
import sys

import klayout.db as db


# ----------------------------------------------------------------------------
# Layers of the kit's DRC deck
# ----------------------------------------------------------------------------
# Layer numbers are read from the DRC deck, not from the layer table that
# the checked script reads, so a wrong number in either shows in the counts.

DECK_NAMES = {
    "activ": "activ_drw", "psd": "psd_drw", "nwell": "nwell_drw",
    "cont": "cont_drw", "ind": "ind_drw", "metal1": "metal1_drw",
    "metal2": "metal2_drw", "metal3": "metal3_drw", "metal4": "metal4_drw",
    "metal5": "metal5_drw", "topmetal2": "topmetal2_drw",
}


def deck_layers():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "drc", "rule_decks", "layers_def.drc")
    with open(deck) as channel:
        text = channel.read()
    numbers = dict((name, (int(layer), int(datatype))) for name, layer, datatype in
                   re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M))
    return dict((key, numbers[name]) for key, name in DECK_NAMES.items())


LAYERS = deck_layers()


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, contact=True):
        self.box("activ", left, bottom, left + 1.0, bottom + 1.0)
        self.box("psd", left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)
        if contact:
            self.box("cont", left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)

    def nplus(self, left, bottom, length=1.0, cell=None):
        self.box("activ", left, bottom, left + length, bottom + 1.0, cell)

    def lines(self, layer, width, run, space, neighbour_width, neighbour_run=None, cell=None):
        self.box(layer, 0.0, 0.0, run, width)
        bottom = width + space
        self.box(layer, 0.0, bottom, neighbour_run or run, bottom + neighbour_width, cell)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# ----------------------------------------------------------------------------
# LU.b cases
# ----------------------------------------------------------------------------
# The tie and every N+ area are 1 um square, and a case is named by the
# distance from the tie to the far edge or corner of the N+ area.

def latchup_cases(folder):
    for name, left, bottom in [("lu_tie_19", 19.0, 0.0), ("lu_tie_21", 21.0, 0.0),
                               ("lu_diagonal_19p8", 14.0, 14.0),
                               ("lu_diagonal_21p2", 15.0, 15.0)]:
        case = Case()
        case.tie(0.0, 0.0)
        case.nplus(left, bottom)
        case.write(folder, name)

    case = Case()
    case.tie(0.0, 0.0)
    case.nplus(2.0, 0.0, length=40.0)
    case.write(folder, "lu_long")

    case = Case()
    case.tie(0.0, 0.0, contact=False)
    case.nplus(6.0, 0.0)
    case.write(folder, "lu_no_contact")

    case = Case()
    case.tie(0.0, 0.0)
    case.box("nwell", -1.5, -1.5, 2.5, 2.5)
    case.nplus(6.0, 0.0)
    case.write(folder, "lu_tie_in_nwell")

    case = Case()
    case.tie(0.0, 0.0)
    case.nplus(40.0, 0.0)
    case.box("nwell", 38.0, -2.0, 44.0, 3.0)
    case.write(folder, "lu_nplus_in_nwell")

    case = Case()
    case.tie(0.0, 0.0)
    case.nplus(30.0, 0.0)
    case.nplus(50.0, 0.0)
    case.write(folder, "lu_two_far")


# ----------------------------------------------------------------------------
# Wide-metal cases
# ----------------------------------------------------------------------------

WIDE_CASES = [
    # name            layer        width  run   space  neighbour
    ("metal1",        "metal1",    0.30,  1.0,  0.22,  0.16),
    ("metal1_10um",   "metal1",    10.0,  10.0, 0.60,  0.16),
    ("metal3",        "metal3",    0.39,  1.0,  0.24,  0.20),
    ("metal3_10um",   "metal3",    10.0,  10.0, 0.60,  0.20),
    ("topmetal2",     "topmetal2", 5.0,   50.0, 5.00,  2.00),
]


def wide_cases(folder):
    for name, layer, width, run, space, neighbour in WIDE_CASES:
        wide = width + 0.2
        long_run = 1.5 * run

        case = Case()
        case.lines(layer, wide, long_run, space, neighbour)
        case.write(folder, name + "_at_limit")

        case = Case()
        case.lines(layer, wide, long_run, space - 0.01, neighbour)
        case.write(folder, name + "_under")

        case = Case()
        case.lines(layer, wide, long_run, space - 0.01, neighbour, neighbour_run=run - 0.1)
        case.write(folder, name + "_short_run")

        case = Case()
        case.lines(layer, width, long_run, space - 0.01, neighbour)
        case.write(folder, name + "_not_wide")

    case = Case()
    case.lines("metal1", 0.5, 2.0, 0.2, 0.16)
    case.box("metal1", 0.0, -0.36, 2.0, -0.2)
    case.write(folder, "metal1_both_sides")

    case = Case()
    case.lines("metal1", 0.5, 2.0, 0.2, 0.5)
    case.write(folder, "metal1_two_wide")

    case = Case()
    case.lines("topmetal2", 6.0, 60.0, 4.0, 2.0)
    case.box("ind", -5.0, -5.0, 65.0, 17.0)
    case.write(folder, "topmetal2_in_ind")


# ----------------------------------------------------------------------------
# Mixed and hierarchical cases
# ----------------------------------------------------------------------------
# The mixed case holds one LU.b area and wide-metal gaps of 1, 1, 2, 0, 1
# and 1 on Metal1 to Metal5 and TopMetal2, each layer on its own spot.

def mixed_cases(folder):
    case = Case()
    case.tie(0.0, 0.0)
    case.nplus(25.0, 0.0)

    spots = [("metal1", 0.5, 0.2, 1), ("metal2", 0.6, 0.22, 1), ("metal3", 0.6, 0.22, 2),
             ("metal4", 0.6, 0.24, 0), ("metal5", 0.6, 0.22, 1)]
    for number, (layer, width, space, gaps) in enumerate(spots):
        base = 10.0 * number
        case.box(layer, 0.0, base, 3.0, base + width)
        case.box(layer, 0.0, base + width + space, 3.0, base + width + space + 0.2)
        if gaps == 2:
            case.box(layer, 0.0, base - space - 0.2, 3.0, base - space)
    case.box("topmetal2", 100.0, 0.0, 175.0, 6.0)
    case.box("topmetal2", 100.0, 10.5, 175.0, 12.5)
    case.write(folder, "mixed")

    case = Case()
    child = case.layout.create_cell("child")
    case.tie(0.0, 0.0)
    case.nplus(0.0, 0.0, cell=child)
    case.box("metal1", 0.0, 0.0, 2.0, 0.16, cell=child)
    case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(21.0, 0.0)))
    case.box("metal1", 21.0, -0.71, 23.0, -0.21)
    case.write(folder, "hierarchy")


# ----------------------------------------------------------------------------
# Files that cannot be checked
# ----------------------------------------------------------------------------

def broken_cases(folder):
    case = Case()
    case.tie(0.0, 0.0)
    case.nplus(22.0, 0.0)
    case.write(folder, "whole")
    with open(os.path.join(folder, "whole.gds"), "rb") as channel:
        data = channel.read()
    with open(os.path.join(folder, "corrupt.gds"), "wb") as channel:
        channel.write(data[:len(data) // 2])
    os.remove(os.path.join(folder, "whole.gds"))

    with open(os.path.join(folder, "garbage.gds"), "wb") as channel:
        channel.write(b"this is not a layout\n" * 20)

    open(os.path.join(folder, "zero_bytes.gds"), "wb").close()

    case = Case()
    case.write(folder, "empty_cell")

    case = Case()
    case.top.name = "block_a"
    case.tie(0.0, 0.0)
    case.nplus(22.0, 0.0)
    other = case.layout.create_cell("block_b")
    case.box("metal1", 0.0, 0.0, 2.0, 0.5, cell=other)
    case.write(folder, "two_tops")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        print("usage: make_gds_cases.py FOLDER", file=sys.stderr)
        return 1
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    latchup_cases(folder)
    wide_cases(folder)
    mixed_cases(folder)
    broken_cases(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
