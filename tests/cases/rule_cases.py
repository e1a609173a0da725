# Rule script cases
import argparse
import math
import pathlib

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "tm2": (134, 0)}
MIN_WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, "tm2": 2.0}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = self.top if cell is None else cell
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def nfet(self, left, bottom, width=2.0, height=2.0, cell=None):
        self.box(ACTIV, left, bottom, left + width, bottom + height, cell)

    def tie(self, left, bottom):
        self.box(ACTIV, left, bottom, left + 1, bottom + 2)
        self.box(PSD, left - 0.03, bottom - 0.03, left + 1.03, bottom + 2.03)

    def tie_ring(self, left, bottom, right, top):
        for side in ((left, bottom, right, bottom + 1), (left, top - 1, right, top),
                     (left, bottom, left + 1, top), (right - 1, bottom, right, top)):
            self.box(ACTIV, *side)
            self.box(PSD, side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)

    # Give metal cases an N+ area and its tie, since a layout without Activ is refused
    def device(self):
        self.nfet(-40, -40)
        self.tie(-36, -40)


# Place the N+ area at 0..2 um, so its far edge lies at the given reach from the tie
def lu_reach(reach):
    case = Case()
    case.nfet(0, 0)
    case.tie(reach, 0)
    return case


def lu_diagonal(reach):
    case = Case()
    case.nfet(0, 0)
    offset = round(reach / math.sqrt(2), 3)
    case.tie(offset, offset)
    return case


# Center the N+ area in a tie ring, so its middle lies at the given reach
def lu_ring(reach):
    case = Case()
    case.nfet(0, 0)
    space = reach - 1
    case.tie_ring(-space - 1, -space - 1, space + 3, space + 3)
    return case


def lu_long_strip():
    case = Case()
    case.nfet(0, 0, width=30)
    case.tie(-2, 0)
    return case


def lu_two_ties():
    case = Case()
    case.nfet(0, 0, width=38)
    case.tie(-2, 0)
    case.tie(39, 0)
    return case


def lu_tie_in_nwell():
    case = Case()
    case.nfet(0, 0)
    case.tie(5, 0)
    case.box(NWELL, 4, -1, 7, 3)
    return case


def lu_ntap_only():
    case = Case()
    case.nfet(0, 0)
    case.box(NWELL, -1, -1, 3, 3)
    return case


def lu_hierarchy():
    case = Case()
    child = case.layout.create_cell("nfet")
    case.nfet(0, 0, cell=child)
    for x in (0, 30):
        case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    case.tie(10, 0)
    return case


# Draw a wide line and a minimum-width neighbor beside it
def metal_pair(levels, wide, length, space, run, neighbor_width=None, ind=False):
    case = Case()
    case.device()
    for level in levels:
        layer = METAL[level]
        width = neighbor_width or MIN_WIDTH[level]
        case.box(layer, 0, 0, wide, length)
        case.box(layer, wide + space, 0, wide + space + width, run)
    if ind:
        case.box(IND, -1, -1, 2 * wide + space + 1, length + 1)
    return case


def empty():
    return Case()


def metal_only():
    case = Case()
    case.box(METAL[1], 0, 0, 0.5, 5)
    return case


def no_cell():
    case = Case()
    case.layout.delete_cell(case.top.cell_index())
    return case


def two_tops():
    case = Case()
    case.device()
    other = case.layout.create_cell("spare")
    case.nfet(0, 0, cell=other)
    return case


CASES = {
    "lu_tie_19p9": lambda: lu_reach(19.9),
    "lu_tie_20p0": lambda: lu_reach(20.0),
    "lu_tie_20p2": lambda: lu_reach(20.2),
    "lu_diagonal_19p9": lambda: lu_diagonal(19.9),
    "lu_diagonal_20p1": lambda: lu_diagonal(20.1),
    "lu_ring_19p9": lambda: lu_ring(19.9),
    "lu_ring_20p2": lambda: lu_ring(20.2),
    "lu_long_strip": lu_long_strip,
    "lu_two_ties": lu_two_ties,
    "lu_tie_in_nwell": lu_tie_in_nwell,
    "lu_ntap_only": lu_ntap_only,
    "lu_hierarchy": lu_hierarchy,
    "m1_space_0p21": lambda: metal_pair([1], 0.5, 5, 0.21, 5),
    "m1_space_0p22": lambda: metal_pair([1], 0.5, 5, 0.22, 5),
    "m1_run_1p0": lambda: metal_pair([1], 0.5, 5, 0.21, 1.0),
    "m1_run_1p1": lambda: metal_pair([1], 0.5, 5, 0.21, 1.1),
    "m1_width_0p30": lambda: metal_pair([1], 0.30, 5, 0.21, 5),
    "m1_both_wide_0p21": lambda: metal_pair([1], 0.5, 5, 0.21, 5, neighbor_width=0.5),
    "m3_space_0p23": lambda: metal_pair([3], 0.5, 5, 0.23, 5),
    "m3_space_0p24": lambda: metal_pair([3], 0.5, 5, 0.24, 5),
    "m2_to_m5_space_0p23": lambda: metal_pair([2, 3, 4, 5], 0.5, 5, 0.23, 5),
    "m1_wide_0p58": lambda: metal_pair([1], 10.5, 10.5, 0.58, 10.5),
    "m1_wide_0p60": lambda: metal_pair([1], 10.5, 10.5, 0.60, 10.5),
    "m1_wide_run_9p5": lambda: metal_pair([1], 10.5, 10.5, 0.58, 9.5),
    "m4_wide_0p58": lambda: metal_pair([4], 10.5, 10.5, 0.58, 10.5),
    "tm2_space_4p9": lambda: metal_pair(["tm2"], 6, 60, 4.9, 55),
    "tm2_space_5p0": lambda: metal_pair(["tm2"], 6, 60, 5.0, 55),
    "tm2_run_45": lambda: metal_pair(["tm2"], 6, 60, 4.9, 45),
    "tm2_in_ind": lambda: metal_pair(["tm2"], 6, 60, 4.9, 55, ind=True),
    "empty": empty,
    "metal_only": metal_only,
    "no_cell": no_cell,
    "two_tops": two_tops,
}


def main():
    parser = argparse.ArgumentParser(description="Write the GDS cases of the rule script tests.")
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)

    # Write every case
    for name, build in CASES.items():
        print(f"rule_cases: writing {name}.gds")
        build().layout.write(str(args.folder / f"{name}.gds"))


if __name__ == "__main__":
    main()
