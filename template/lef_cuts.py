"""emq LEF cuts: adds the cell's contact and via cuts to its LEF as obstructions.

Magic 8.3.629's `lef write` leaves every cut layer out of the LEF, so a router that sees
only the abstract can drop its own via1 onto a cut of the cell's and merge the two into
one cut that is no rectangle (via.1a). This reads the cuts of the cell's GDS, flattened,
and writes each that lies wholly inside the macro's SIZE as a RECT in its OBS, on the
technology LEF's layer names. The rails' cuts, which straddle the cell's edge, stay out:
no router's via lands on a rail.

    $PYTHON_EXE template/lef_cuts.py CELL.gds MAGIC.lef OUT.lef
"""
import sys

import klayout.db as db

# GDS layer/datatype of each cut that a router's vias can meet, and its LEF layer
CUTS = [((67, 44), "mcon"), ((68, 44), "via"), ((69, 44), "via2")]


def fail(message):
    sys.exit(f"lef_cuts: {message}")


def cut_rects(gds):
    """The cell's cuts, {LEF layer: [(x1, y1, x2, y2) in um]}, from its one top cell."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    rects = {}
    for (layer, datatype), name in CUTS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            if not polygon.is_box():
                fail(f"{gds}: a {name} cut at {polygon.bbox()} is not a rectangle")
            box = polygon.bbox()
            rects.setdefault(name, []).append(
                tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top)))
    return top.name, rects


def obstruction_lines(rects):
    lines = []
    for _, name in CUTS:
        if name not in rects:
            continue
        lines.append(f"      LAYER {name} ;\n")
        for rect in sorted(rects[name]):
            lines.append("        RECT %.3f %.3f %.3f %.3f ;\n" % rect)
    return lines


def macro_size(body, macro):
    """(width, height) from the macro's SIZE line."""
    for line in body:
        words = line.split()
        if words[:1] == ["SIZE"]:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                fail(f"MACRO {macro} has a garbled SIZE: {line.strip()}")
            try:
                return float(words[1]), float(words[3])
            except ValueError:
                fail(f"MACRO {macro} has a garbled SIZE: {line.strip()}")
    fail(f"MACRO {macro} has no SIZE")


def inside(rects, width, height):
    """The cuts wholly inside the outline 0..width by 0..height."""
    kept = {}
    for name, boxes in rects.items():
        for box in boxes:
            if box[0] >= 0 and box[1] >= 0 and box[2] <= width and box[3] <= height:
                kept.setdefault(name, []).append(box)
    return kept


def add_cuts(lef_lines, macro, rects):
    """The LEF's lines with the cuts inside the outline in MACRO's OBS, made if the
    macro has none, and the count of cuts added on each layer."""
    try:
        start = lef_lines.index(f"MACRO {macro}\n")
        end = lef_lines.index(f"END {macro}\n", start)
    except ValueError:
        fail(f"the LEF has no MACRO {macro} with its END")
    body = lef_lines[start:end]
    rects = inside(rects, *macro_size(body, macro))
    for line in body:
        words = line.split()
        if words[:1] == ["LAYER"] and words[1:2] in ([name] for _, name in CUTS):
            fail(f"MACRO {macro} already has cuts on {words[1]}")
    added = obstruction_lines(rects)
    counts = {name: len(boxes) for name, boxes in rects.items()}
    if "  OBS\n" in body:
        at = start + body.index("  OBS\n")
        try:
            close = lef_lines.index("  END\n", at)
        except ValueError:
            fail(f"the OBS of MACRO {macro} has no END")
        if close > end:
            fail(f"the OBS of MACRO {macro} has no END")
        return lef_lines[:close] + added + lef_lines[close:], counts
    if not added:
        return lef_lines, counts
    return lef_lines[:end] + ["  OBS\n"] + added + ["  END\n"] + lef_lines[end:], counts


def main(argv):
    if len(argv) != 4:
        fail("usage: lef_cuts.py CELL.gds MAGIC.lef OUT.lef")
    gds, lef, out = argv[1:]
    macro, rects = cut_rects(gds)
    try:
        with open(lef) as channel:
            lines = channel.readlines()
    except OSError as error:
        fail(f"cannot read {lef}: {error}")
    added, counts = add_cuts(lines, macro, rects)
    with open(out, "w") as channel:
        channel.writelines(added)
    listed = ", ".join(f"{counts[name]} {name}" for _, name in CUTS if name in counts)
    print(f"emq: {macro} LEF obstructions on cut layers: {listed or 'none'}")


if __name__ == "__main__":
    main(sys.argv)
