"""Band edges of a template cell against a kit cell, both read from GDS with KLayout.

usage: compare_bands.py OUR_GDS OUR_CELL KIT_GDS KIT_CELL
Prints a PASS or FAIL line per layer and exits 1 if any layer differs or a file
or cell cannot be read.
"""
import sys

import klayout.db as db

# layer, datatype, name, and whether the band overhangs the cell by the nwell margin
BANDS = [
    (64, 20, "nwell", True),
    (93, 44, "nsdm", False),
    (94, 20, "psdm", False),
    (78, 44, "hvtp", False),
    (81, 4, "areaid.standardc", False),
]
NWELL_OVERHANG = 190  # dbu, as the kit draws it


def load(path, name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} has no cell {name}")
    return layout, cell


def band(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    if region.is_empty():
        return None
    return region.bbox()


def poly_contact_to_psdm(layout, cell):
    """Least distance from a licon on poly to the psdm band, in dbu."""
    indexes = [layout.find_layer(*pair) for pair in ((66, 44), (66, 20), (94, 20))]
    if None in indexes:
        return None
    cuts, poly, psdm = (db.Region(cell.begin_shapes_rec(index)).merged() for index in indexes)
    on_poly = cuts.interacting(poly)
    if on_poly.is_empty() or psdm.is_empty():
        return None
    pairs = on_poly.separation_check(psdm, 1000, False, db.Metrics.Euclidian)
    distances = [edge_pair.distance() for edge_pair in pairs.each()]
    return min(distances) if distances else None


def main(argv):
    if len(argv) != 5:
        print("FAIL bands: usage: compare_bands.py OUR_GDS OUR_CELL KIT_GDS KIT_CELL")
        return 1
    try:
        ours, our_cell = load(argv[1], argv[2])
        kit, kit_cell = load(argv[3], argv[4])
    except Exception as error:  # a missing or garbled file fails the comparison
        print(f"FAIL bands: cannot read: {error}")
        return 1

    failed = 0
    our_width = our_cell.bbox_per_layer(ours.find_layer(81, 4)).width() if ours.find_layer(81, 4) is not None else None
    kit_width = kit_cell.bbox_per_layer(kit.find_layer(81, 4)).width() if kit.find_layer(81, 4) is not None else None
    for number, datatype, name, overhangs in BANDS:
        mine = band(ours, our_cell, number, datatype)
        theirs = band(kit, kit_cell, number, datatype)
        if mine is None or theirs is None or our_width is None or kit_width is None:
            print(f"FAIL bands: {name} is missing from {argv[2] if mine is None else argv[4]}")
            failed += 1
            continue
        margin = NWELL_OVERHANG if overhangs else 0
        problems = []
        if (mine.bottom, mine.top) != (theirs.bottom, theirs.top):
            problems.append(f"y {mine.bottom}..{mine.top} against the kit's {theirs.bottom}..{theirs.top} nm")
        if (mine.left, mine.right - our_width) != (-margin, margin):
            problems.append(f"x {mine.left}..{mine.right} nm on a {our_width} nm cell")
        if (theirs.left, theirs.right - kit_width) != (-margin, margin):
            problems.append(f"the kit's x {theirs.left}..{theirs.right} nm on a {kit_width} nm cell")
        if problems:
            print(f"FAIL bands: {name}: " + "; ".join(problems))
            failed += 1
        else:
            print(f"PASS bands: {name} spans y {mine.bottom}..{mine.top} nm as in {argv[4]}")

    # NPC: the kit draws it across the whole cell in its pad row, so a pad near an edge
    # keeps npc.2 against any neighbour; ours sits 30 nm lower, with our pad row
    mine = band(ours, our_cell, 95, 20)
    theirs = band(kit, kit_cell, 95, 20)
    if mine is None or theirs is None or our_width is None or kit_width is None:
        print(f"FAIL bands: npc is missing from {argv[2] if mine is None else argv[4]}")
        failed += 1
    elif (mine.left, mine.right) != (0, our_width) or (theirs.left, theirs.right) != (0, kit_width):
        print(f"FAIL bands: npc: x {mine.left}..{mine.right} nm on a {our_width} nm cell, "
              f"the kit's {theirs.left}..{theirs.right} nm on a {kit_width} nm cell")
        failed += 1
    else:
        print(f"PASS bands: npc spans the cell at y {mine.bottom}..{mine.top} nm, "
              f"{argv[4]} at y {theirs.bottom}..{theirs.top} nm")

    # licon.9: the kit keeps its pad cuts exactly at the rule, ours keep the margin
    mine = poly_contact_to_psdm(ours, our_cell)
    theirs = poly_contact_to_psdm(kit, kit_cell)
    if mine is None or theirs is None:
        print("FAIL bands: poly licon to psdm cannot be measured")
        failed += 1
    elif mine >= theirs:
        print(f"PASS bands: poly licon to psdm is {mine} nm, {argv[4]} keeps {theirs} nm")
    else:
        print(f"FAIL bands: poly licon to psdm is {mine} nm, under the {theirs} nm of {argv[4]}")
        failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
