#!/usr/bin/env python3
"""Write the small GDS layouts that tests/test_kit_rules.py measures with scripts/kit_rules.py."""

import pathlib
import sys

import klayout.db as db

TOP = "kit_rules_case"

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, x, y):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        self.contact(x + 0.42, y + 0.42)

    def contact(self, x, y):
        self.box(CONT, x, y, x + 0.16, y + 0.16)
        self.box(METAL1, x - 0.07, y - 0.07, x + 0.23, y + 0.23)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def lines(self, layer, x, width, space, run, other_width=None, y=0.0):
        # two parallel vertical lines, the first of the given width, both of the given run
        self.box(layer, x, y, x + width, y + run)
        right = x + width + space
        self.box(layer, right, y, right + (other_width or width), y + run)

    def write(self, path):
        self.layout.write(str(path))


def base():
    # the only substrate tie sits at (0, 0) to (1, 1) um
    case = Case()
    case.tie(0, 0)
    return case


def clean():
    case = base()
    case.nplus(16, 0, 18, 1)

    # an n-well tie, an nSD.block area and a PMOS active, all far from the tie
    case.box(NWELL, 38, -2, 46, 6)
    case.nplus(40, 0, 42, 1)
    case.contact(40.4, 0.4)
    case.box(ACTIV, 43, 0, 45, 1)
    case.box(PSD, 42.8, -0.2, 45.2, 1.2)
    case.contact(43.4, 0.4)
    case.box(ACTIV, 0, 40, 1, 41)
    case.box(NSD_BLOCK, -0.2, 39.8, 1.2, 41.2)

    case.box(NSD, 15.8, -0.2, 18.2, 1.2)

    # wide lines at their legal space on every metal
    case.lines(METAL1, 100, 0.31, 0.22, 2)
    case.lines(METAL1, 110, 10.5, 0.6, 12)
    for offset, layer in enumerate((METAL2, METAL3, METAL4, METAL5)):
        case.lines(layer, 130 + 20 * offset, 0.4, 0.24, 2)
        case.lines(layer, 135 + 20 * offset, 10.5, 0.6, 12)
    case.lines(TOPMETAL2, 250, 5.5, 5.0, 60)
    return case


def lu_b_one():
    case = base()
    case.nplus(16, 0, 18, 1)
    case.nplus(0, 26, 1, 28)
    return case


def lu_b_diagonal():
    # one area starts 21.9 um from the tie's corner at 45 degrees, the other ends 19.8 um from it
    case = base()
    case.nplus(16.5, 16.5, 17, 17)
    case.nplus(-14, 14.5, -13.5, 15)
    return case


def lu_b_long_strip():
    # the strip starts 9 um from the tie and ends 29 um from it
    case = base()
    case.nplus(10, 0.2, 30, 0.8)
    return case


def lu_b_tie_without_contact():
    case = base()
    case.nplus(0, 26, 1, 28)
    case.box(ACTIV, 2, 26, 3, 28)
    case.box(PSD, 1.8, 25.8, 3.2, 28.2)
    return case


def lu_b_tie_in_nwell():
    case = base()
    case.nplus(0, 26, 1, 28)
    case.box(ACTIV, 2, 26, 3, 28)
    case.box(PSD, 1.8, 25.8, 3.2, 28.2)
    case.contact(2.42, 26.42)
    case.box(NWELL, 1.5, 25, 4, 29)
    return case


def lu_b_nsd_drawn():
    # nSD drawn turns a P+ active without contact into N+ far from the tie
    case = base()
    case.box(ACTIV, 0, 30, 1, 31)
    case.box(PSD, -0.2, 29.8, 1.2, 31.2)
    case.box(NSD, -0.2, 29.8, 1.2, 31.2)
    return case


def metal1_wide_fail():
    case = base()
    case.lines(METAL1, 100, 0.31, 0.21, 2, other_width=0.2)
    return case


def metal1_wide_pass():
    case = base()
    case.lines(METAL1, 100, 0.31, 0.22, 2, other_width=0.2)
    return case


def metal1_narrow_pass():
    case = base()
    case.lines(METAL1, 100, 0.29, 0.21, 2, other_width=0.2)
    return case


def metal1_both_wide():
    case = base()
    case.lines(METAL1, 100, 0.31, 0.21, 2)
    return case


def metal1_run():
    # a run of exactly 1 um passes, 1.01 um fails
    case = base()
    case.lines(METAL1, 100, 0.31, 0.21, 1.0, other_width=0.2)
    case.lines(METAL1, 105, 0.31, 0.21, 1.01, other_width=0.2)
    return case


def metal1_between_widths():
    # 0.35 um is wide on Metal1 and not on Metal2
    case = base()
    case.lines(METAL1, 100, 0.35, 0.21, 2, other_width=0.2)
    case.lines(METAL2, 100, 0.35, 0.21, 2, other_width=0.2)
    return case


def metal1_very_wide():
    case = base()
    case.lines(METAL1, 100, 10.5, 0.5, 12)
    return case


def metaln_wide_fail():
    # one Metal(n).e space of 0.23 um on each of Metal2 to Metal5
    case = base()
    for offset, layer in enumerate((METAL2, METAL3, METAL4, METAL5)):
        case.lines(layer, 100 + 10 * offset, 0.4, 0.23, 2, other_width=0.2)
    return case


def metaln_narrow_pass():
    case = base()
    for offset, layer in enumerate((METAL2, METAL3, METAL4, METAL5)):
        case.lines(layer, 100 + 10 * offset, 0.39, 0.23, 2, other_width=0.2)
    return case


def metal2_very_wide_pass():
    case = base()
    case.lines(METAL2, 100, 10.5, 0.6, 12)
    return case


def metal2_very_wide_fail():
    case = base()
    case.lines(METAL2, 100, 10.5, 0.5, 12)
    return case


def metal2_very_wide_short_run():
    case = base()
    case.lines(METAL2, 100, 10.5, 0.5, 10)
    return case


def topmetal2_fail():
    case = base()
    case.lines(TOPMETAL2, 100, 5.5, 4.9, 51, other_width=2)
    return case


def topmetal2_pass():
    # 5 um space, a run of exactly 50 um, and a width of exactly 5 um
    case = base()
    case.lines(TOPMETAL2, 100, 5.5, 5.0, 51, other_width=2)
    case.lines(TOPMETAL2, 150, 5.5, 4.9, 50, other_width=2)
    case.lines(TOPMETAL2, 200, 5.0, 4.9, 51, other_width=2)
    return case


def without_metal1():
    # Metal1 written under a wrong number, as a wrong layer map would
    case = Case()
    case.box(ACTIV, 0, 0, 1, 1)
    case.box(PSD, -0.2, -0.2, 1.2, 1.2)
    case.box(CONT, 0.42, 0.42, 0.58, 0.58)
    case.box((9, 0), 0.35, 0.35, 0.65, 0.65)
    case.nplus(16, 0, 18, 1)
    return case


def empty_top():
    return Case()


def no_cells():
    case = Case()
    case.layout.delete_cell(case.cell.cell_index())
    return case


def two_tops():
    case = clean()
    other = case.layout.create_cell("second_top")
    other.shapes(case.layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    return case


CASES = (
    clean, lu_b_one, lu_b_diagonal, lu_b_long_strip, lu_b_tie_without_contact, lu_b_tie_in_nwell,
    lu_b_nsd_drawn, metal1_wide_fail, metal1_wide_pass, metal1_narrow_pass, metal1_both_wide, metal1_run,
    metal1_between_widths, metal1_very_wide, metaln_wide_fail, metaln_narrow_pass, metal2_very_wide_pass,
    metal2_very_wide_fail, metal2_very_wide_short_run, topmetal2_fail, topmetal2_pass, without_metal1,
    empty_top, no_cells, two_tops,
)


def write_all(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for builder in CASES:
        paths[builder.__name__] = folder / f"{builder.__name__}.gds"
        builder().write(paths[builder.__name__])

    # a GDS cut off halfway through its records
    data = paths["clean"].read_bytes()
    paths["truncated"] = folder / "truncated.gds"
    paths["truncated"].write_bytes(data[:len(data) // 2])
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(b"not a layout\n" * 40)
    return paths


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: kit_rules_cases.py FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)


if __name__ == "__main__":
    main()
