#!/usr/bin/env python3
"""Small layouts for the latch-up and wide-metal rule checks."""
import os
import random
import sys

import klayout.db as db

TOP = "rules"
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}
METAL2_PIN = (10, 2)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        """p+ Activ contacted to Metal1 at its centre."""
        self.island(left, bottom, right, top)
        x, y = (left + right) / 2, (bottom + top) / 2
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def island(self, left, bottom, right, top):
        """p+ Activ without a contact."""
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def write(self, path):
        self.layout.write(path)


# LU.b cases: ties are p+ Activ outside NWell, N+ is Activ without pSD

def lu_b_gap(gap):
    """A 1 um N+ square whose far side is gap um from a tie."""
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(gap - 1, 0, gap, 1)
    return drawing


def lu_b_corner(right, top):
    """N+ whose far corner (right, top) is diagonal to the tie's corner at the origin."""
    drawing = Drawing()
    drawing.tie(-1, -1, 0, 0)
    drawing.nplus(right - 3, top - 4, right, top)
    return drawing


def lu_b_two_areas(first_gap, second_gap):
    """Two tie and N+ pairs 200 um apart, drawn left to right."""
    drawing = Drawing()
    for offset, gap in ((0, first_gap), (200, second_gap)):
        drawing.tie(offset - 1, 0, offset, 1)
        drawing.nplus(offset + gap - 1, 0, offset + gap, 1)
    return drawing


def lu_b_nwell_tie():
    """p+ Activ in NWell 5 um away is no tie, and the real tie is 25 um away."""
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(24, 0, 25, 1)
    drawing.box(ACTIV, 29, 0, 30, 1)
    drawing.box(PSD, 28.8, -0.2, 30.2, 1.2)
    drawing.box(NWELL, 28, -1, 31, 2)
    return drawing


def lu_b_ntap_only():
    """N+ Activ only inside NWell, so nothing is outside a well."""
    drawing = Drawing()
    drawing.nplus(0, 0, 1, 1)
    drawing.box(NWELL, -1, -1, 2, 2)
    drawing.box(METAL[1], 0, 0, 1, 1)
    return drawing


def lu_b_guard_ring():
    """A 2 um N+ square in the centre of a 100 um tie ring, 48 um from its inner edge."""
    drawing = Drawing()
    for box in ((0, 0, 100, 2), (0, 98, 100, 100), (0, 2, 2, 98), (98, 2, 100, 98)):
        drawing.tie(*box)
    drawing.nplus(49, 49, 51, 51)
    return drawing


def lu_b_nsd_block():
    """Activ under nSD.block 50 um away is not N+, and the N+ is 5 um from the tie."""
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(4, 0, 5, 1)
    drawing.box(ACTIV, 49, 0, 50, 1)
    drawing.box(NSD_BLOCK, 48.8, -0.2, 50.2, 1.2)
    return drawing


def lu_b_no_tie():
    drawing = Drawing()
    drawing.nplus(0, 0, 1, 1)
    return drawing


def lu_b_long_strip():
    """An N+ strip from 5 to 30 um, partly beyond the limit."""
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(5, 0, 30, 1)
    return drawing


def lu_b_isolated_tie(gap):
    """The only substrate tie at the origin, N+ whose far side is gap um from it, and a contacted
    p+ tie 4 um beyond the N+ inside a p-well that an NWell ring over nBuLay isolates."""
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(gap - 1, 0, gap, 1)
    drawing.tie(gap + 4, 0, gap + 5, 1)
    for box in ((gap + 1, -3, gap + 8, -1.5), (gap + 1, 2.5, gap + 8, 4), (gap + 1, -1.5, gap + 2.5, 2.5),
                (gap + 6.5, -1.5, gap + 8, 2.5)):
        drawing.box(NWELL, *box)
    drawing.box(NBULAY, gap + 1, -3, gap + 8, 4)
    return drawing


def lu_b_island(gap):
    """The only contacted tie at the origin, N+ whose far side is gap um from it, and an
    uncontacted p+ island 4 um beyond the N+."""
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(gap - 1, 0, gap, 1)
    drawing.island(gap + 4, 0, gap + 5, 1)
    return drawing


# Wide-metal cases: line one below y = 0, line two above y = space, run is their overlap in x

def metal_pair(layer, width, space, run, other_width=None, length=None):
    drawing = Drawing()
    other_width = width if other_width is None else other_width
    length = max(2 * run, run + 2) if length is None else length
    drawing.box(METAL[layer], 0, -width, length, 0)
    start = length - run
    drawing.box(METAL[layer], start, space, start + length, space + other_width)
    return drawing


def metal_jog(piece, space, step=0.01):
    """A 0.5 um Metal2 line whose top edge jogs down by step after piece um and again after
    2 piece um, and a 0.2 um line space um above its first piece, so that no single pair of
    facing edges runs longer than piece."""
    drawing = Drawing()
    drawing.box(METAL[2], 0, -0.5, piece, 0)
    drawing.box(METAL[2], piece, -0.5 - step, 2 * piece, -step)
    drawing.box(METAL[2], 2 * piece, -0.5 - 0.4, 2 * piece + 2, -0.4)
    drawing.box(METAL[2], -1, space, 2 * piece + 0.5, space + 0.2)
    return drawing


def metal_comb(layer, width, space, lines):
    """Parallel lines 2 um long at a fixed space."""
    drawing = Drawing()
    for k in range(lines):
        bottom = k * (width + space)
        drawing.box(METAL[layer], 0, bottom, 2, bottom + width)
    return drawing


def metal_shielded(shield_length):
    """Two 12 um Metal1 lines 0.52 um apart with a 0.16 um line between, at 0.18 um from each."""
    drawing = Drawing()
    drawing.box(METAL[1], 0, -12, 30, 0)
    drawing.box(METAL[1], 0, 0.52, 30, 12.52)
    start = 15 - shield_length / 2
    drawing.box(METAL[1], start, 0.18, start + shield_length, 0.34)
    return drawing


def hierarchy():
    """An N+ cell placed 22 um from a tie, and a Metal2 line cell placed twice at 0.23 um."""
    drawing = Drawing()
    layout = drawing.layout
    nfet = layout.create_cell("nplus_unit")
    nfet.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    line = layout.create_cell("metal2_line")
    line.shapes(layout.layer(*METAL[2])).insert(db.DBox(0, 0, 0.5, 2))
    drawing.tie(-1, 0, 0, 1)
    drawing.cell.insert(db.DCellInstArray(nfet.cell_index(), db.DTrans(db.DVector(21, 0))))
    for x in (50, 50.73):
        drawing.cell.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(x, 0))))
    return drawing


def metal_pin_only():
    """Wide Metal2 lines drawn on the pin datatype alone."""
    drawing = Drawing()
    drawing.box(METAL2_PIN, 0, -0.5, 2, 0)
    drawing.box(METAL2_PIN, 0, 0.23, 2, 0.73)
    return drawing


CASES = {
    "lu_b_inside": lambda: lu_b_gap(19.9),
    "lu_b_outside": lambda: lu_b_gap(20.1),
    "lu_b_corner_near": lambda: lu_b_corner(12, 14),
    "lu_b_corner_far": lambda: lu_b_corner(15, 16),
    "lu_b_worst_first": lambda: lu_b_two_areas(17, 12),
    "lu_b_worst_last": lambda: lu_b_two_areas(12, 17),
    "lu_b_nwell_tie": lu_b_nwell_tie,
    "lu_b_ntap_only": lu_b_ntap_only,
    "lu_b_guard_ring": lu_b_guard_ring,
    "lu_b_nsd_block": lu_b_nsd_block,
    "lu_b_no_tie": lu_b_no_tie,
    "lu_b_long_strip": lu_b_long_strip,
    "lu_b_isolated_tie_inside": lambda: lu_b_isolated_tie(19.5),
    "lu_b_isolated_tie_outside": lambda: lu_b_isolated_tie(30),
    "lu_b_island_inside": lambda: lu_b_island(19.5),
    "lu_b_island_outside": lambda: lu_b_island(30),
    "m1_e_inside": lambda: metal_pair(1, 0.35, 0.23, 2),
    "m1_e_outside": lambda: metal_pair(1, 0.35, 0.21, 2),
    "m1_e_narrow": lambda: metal_pair(1, 0.29, 0.19, 2),
    "m1_e_narrow_beside_wide": lambda: metal_pair(1, 0.29, 0.21, 2, other_width=0.35),
    "m1_f_inside": lambda: metal_pair(1, 12, 0.61, 12),
    "m1_f_outside": lambda: metal_pair(1, 12, 0.59, 12),
    "m2_e_inside": lambda: metal_pair(2, 0.5, 0.25, 2),
    "m2_e_outside": lambda: metal_pair(2, 0.5, 0.23, 2),
    "m2_e_narrow": lambda: metal_pair(2, 0.38, 0.23, 2),
    "m2_e_narrow_beside_wide": lambda: metal_pair(2, 0.38, 0.23, 2, other_width=0.5),
    "m2_e_short_run": lambda: metal_pair(2, 0.5, 0.23, 0.9),
    "m2_e_run_1u5": lambda: metal_pair(2, 0.5, 0.23, 1.5),
    "m2_e_comb": lambda: metal_comb(2, 0.5, 0.23, 3),
    "m2_e_jog_inside": lambda: metal_jog(0.49, 0.215),
    "m2_e_jog_outside": lambda: metal_jog(0.51, 0.215),
    "m2_e_jog_long": lambda: metal_jog(0.9, 0.215),
    "m2_e_jog_spaced": lambda: metal_jog(0.9, 0.245),
    "m3_e_outside": lambda: metal_pair(3, 0.5, 0.23, 2),
    "m4_e_outside": lambda: metal_pair(4, 0.5, 0.23, 2),
    "m5_e_outside": lambda: metal_pair(5, 0.5, 0.23, 2),
    "m2_f_inside": lambda: metal_pair(2, 12, 0.61, 12),
    "m2_f_outside": lambda: metal_pair(2, 12, 0.59, 12),
    "m2_f_short_run": lambda: metal_pair(2, 12, 0.59, 9.9),
    "m2_f_narrow": lambda: metal_pair(2, 9.9, 0.59, 12),
    "tm2_inside": lambda: metal_pair("TM2", 6, 5.01, 51),
    "tm2_outside": lambda: metal_pair("TM2", 6, 4.99, 51),
    "tm2_narrow": lambda: metal_pair("TM2", 4.9, 4.99, 51),
    "tm2_narrow_beside_wide": lambda: metal_pair("TM2", 4.9, 4.99, 51, other_width=6),
    "tm2_short_run": lambda: metal_pair("TM2", 6, 4.99, 49),
    "m1_f_shielded": lambda: metal_shielded(30),
    "m1_f_partly_shielded": lambda: metal_shielded(3),
    "hierarchy": hierarchy,
    "metal_pin_only": metal_pin_only,
}


def write(folder, name):
    path = os.path.join(folder, f"{name}.gds")
    CASES[name]().write(path)
    return path


def write_garbled(folder):
    """A few random bytes from a fixed seed, named like a layout."""
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as handle:
        handle.write(random.Random(7).randbytes(64))
    return path


def write_truncated(folder):
    """The first half of a valid layout."""
    whole = write(folder, "m2_e_outside")
    path = os.path.join(folder, "truncated.gds")
    with open(whole, "rb") as source, open(path, "wb") as handle:
        data = source.read()
        handle.write(data[: len(data) // 2])
    return path


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "build")
    os.makedirs(folder, exist_ok=True)
    for name in CASES:
        print(f"writing {write(folder, name)}", file=sys.stderr)
    print(f"writing {write_garbled(folder)}", file=sys.stderr)
    print(f"writing {write_truncated(folder)}", file=sys.stderr)


if __name__ == "__main__":
    main()
