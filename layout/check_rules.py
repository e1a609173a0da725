# pirbb rule check
import argparse
import math
import pathlib
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("check_rules: the klayout module is missing, run this script with $PYTHON_EXE")

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
TIE_REACH = 20.0
GDS_HEADER = b"\x00\x06\x00\x02"

# Wide-line spacing rules (name, layer, wider than, run above, space), from
# the SG13G2 DRC rule table, sections 5.16, 5.17 and 5.25. The table gives the
# 0.6 um rule (M1.f, M2.f to M5.f) on Metal1 to Metal5 only. TopMetal1 has no
# wide-line rule, and TopMetal2 has TM2.bR instead, a recommended rule that is
# not checked inside IND.
METAL_RULES = [("m1_e", (8, 0), 0.30, 1.0, 0.22), ("m1_f", (8, 0), 10.0, 10.0, 0.60)]
for level, layer in zip(range(2, 6), (10, 30, 50, 67)):
    METAL_RULES += [(f"m{level}_e", (layer, 0), 0.39, 1.0, 0.24), (f"m{level}_f", (layer, 0), 10.0, 10.0, 0.60)]
METAL_RULES.append(("tm2_br", (134, 0), 5.0, 50.0, 5.0))


def fail(message):
    sys.exit(f"check_rules: error: {message}")


def load(path, cell_name):
    if not path.is_file():
        fail(f"{path} does not exist")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"{path} is not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"{path} cannot be read: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        fail(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        fail(f"{path} has several top cells ({names}), pick one with --cell")
    return layout, tops[0]


def measure(path, cell_name):
    # Read and pick the top cell
    print(f"check_rules: reading {path}")
    layout, top = load(path, cell_name)
    um = 1 / layout.dbu
    print(f"check_rules: top cell {top.name}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ = region(ACTIV)
    if activ.is_empty():
        fail(f"{top.name} in {path} has no Activ ({ACTIV[0]}/{ACTIV[1]}), so there is nothing to judge")

    # Derive N+ Activ, p-well and ties as the kit's deck does (LU.b, section 7.2)
    nwell = region(NWELL)
    digisub = region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 * um))
    pwell = db.Region(top.bbox()) - region(PWELL_BLOCK) - nwell - digisub_gap
    nactiv = activ - (region(PSD) + region(NSD_BLOCK))
    nact_fet = nactiv & pwell
    ties = activ & region(PSD) & pwell
    print(f"check_rules: LU.b on {nact_fet.count()} N+ areas and {ties.count()} ties")

    # Grow the ties by a disc
    # The deck grows them by an octagon, which reaches 21.6 um on the
    # diagonals. The inscribed 256-gon used here falls short of 20 um by less
    # than 2 nm and is exact along the axes.
    radius = TIE_REACH * um
    sides = 256
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])
    reach = ties.minkowski_sum(disc)

    # Count every part of N+ beyond reach
    # The deck flags only N+ areas that miss the grown ties entirely, so an
    # area that is partly out of reach passes there and fails here.
    counts = {"lu_b": (nact_fet - reach).merged().count()}

    # Check wide-line spacing
    # Measure unshielded, because the wide copy of a line shields the line's
    # own edge and two wide lines at a short space would pass, as they do in
    # the kit's deck. Mirrored edge pairs merge into one marker.
    for name, layer, wider, run, space in METAL_RULES:
        metal = region(layer)
        lines = metal - region(IND) if name == "tm2_br" else metal
        half = round(wider * um / 2)
        wide = lines.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space * um), False, db.Metrics.Projection, None,
                                       round(run * um) + 1, None, False)
        counts[name] = pairs.polygons().merged().count()
        print(f"check_rules: {name} on {metal.count()} shapes, {wide.count()} wide")
    return counts


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on GDS files.")
    parser.add_argument("gds", type=pathlib.Path, nargs="+")
    parser.add_argument("--cell", help="top cell to check in every file")
    args = parser.parse_args()

    # Measure every file before printing any figure, so that a bad file leaves none
    totals = {}
    for path in args.gds:
        counts = measure(path, args.cell)
        metal = sum(count for name, count in counts.items() if name != "lu_b")
        print(f"check_rules: {path.name} has {counts['lu_b']} LU.b and {metal} wide-metal violations")
        for name, count in counts.items():
            totals[name] = totals.get(name, 0) + count

    # Report the sums over the files
    for name, count in totals.items():
        print(f"{name}_violations = {count}")
    print(f"metal_space_violations = {sum(count for name, count in totals.items() if name != 'lu_b')}")


if __name__ == "__main__":
    main()
