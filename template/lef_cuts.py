"""emq LEF cuts: adds the cell's contact and via cuts to its LEF.

Magic 8.3.629's `lef write` leaves every cut layer out of the LEF, so a router that sees
only the abstract can drop its own via1 onto a cut of the cell's and merge the two into
one cut that is no rectangle (via.1a). This reads the cuts of the cell's GDS, flattened,
and writes each that lies wholly inside the macro's SIZE into the LEF, on the technology
LEF's layer names. A cut that meets a pin's shape on either of its metals goes into that
pin's PORT, so the router can land on it. Every other cut goes into the OBS. The rails'
cuts, which straddle the cell's edge, stay out: no router's via lands on a rail.

    $PYTHON_EXE template/lef_cuts.py CELL.gds MAGIC.lef OUT.lef
"""
import sys

import klayout.db as db

# GDS layer/datatype of each cut that a router's vias can meet, its LEF layer, and the
# two routing layers it joins
CUTS = [((67, 44), "mcon", ("li1", "met1")),
        ((68, 44), "via", ("met1", "met2")),
        ((69, 44), "via2", ("met2", "met3"))]
CUT_NAMES = [name for _, name, _ in CUTS]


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
    for (layer, datatype), name, _ in CUTS:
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


def ports(lef_lines, start, end):
    """Each PORT of the macro's pins: (pin, index of its END line, {layer: [rect]})."""
    found = []
    pin = port = layer = None
    for index in range(start, end):
        words = lef_lines[index].split()
        if words[:1] == ["PIN"] and len(words) == 2:
            pin = words[1]
        elif words == ["PORT"] and pin:
            port = (pin, {})
        elif port and words[:1] == ["LAYER"]:
            layer = words[1]
        elif port and words[:1] == ["RECT"]:
            try:
                port[1].setdefault(layer, []).append(tuple(float(value) for value in words[1:5]))
            except ValueError:
                fail(f"garbled RECT in PIN {pin}: {lef_lines[index].strip()}")
        elif port and words == ["END"]:
            found.append((port[0], index, port[1]))
            port = layer = None
    return found


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def rect_lines(rects):
    lines = []
    for name in CUT_NAMES:
        if name not in rects:
            continue
        lines.append(f"      LAYER {name} ;\n")
        for rect in sorted(rects[name]):
            lines.append("        RECT %.3f %.3f %.3f %.3f ;\n" % rect)
    return lines


def add_cuts(lef_lines, macro, rects):
    """The LEF's lines with the cuts inside the outline in MACRO's pins and OBS, and the
    count of cuts added to pins and to the OBS."""
    try:
        start = lef_lines.index(f"MACRO {macro}\n")
        end = lef_lines.index(f"END {macro}\n", start)
    except ValueError:
        fail(f"the LEF has no MACRO {macro} with its END")
    body = lef_lines[start:end]
    for line in body:
        words = line.split()
        if words[:1] == ["LAYER"] and words[1:2] and words[1] in CUT_NAMES:
            fail(f"MACRO {macro} already has cuts on {words[1]}")
    rects = inside(rects, *macro_size(body, macro))

    # each cut to the one pin whose metal it meets, or to the OBS
    pin_ports = ports(lef_lines, start, end)
    to_port = {}
    to_obstruction = {}
    layers = {name: metals for _, name, metals in CUTS}
    for name, boxes in rects.items():
        for box in boxes:
            hits = {(pin, close) for pin, close, shapes in pin_ports
                    for metal in layers[name] for shape in shapes.get(metal, []) if overlaps(box, shape)}
            if len({pin for pin, _ in hits}) > 1:
                fail(f"a {name} cut at {box} meets pins {', '.join(sorted({pin for pin, _ in hits}))}")
            if hits:
                close = min(close for _, close in hits)
                to_port.setdefault(close, {}).setdefault(name, []).append(box)
            else:
                to_obstruction.setdefault(name, []).append(box)

    inserts = {close: rect_lines(cuts) for close, cuts in to_port.items()}
    obstruction = rect_lines(to_obstruction)
    if "  OBS\n" in body:
        at = start + body.index("  OBS\n")
        try:
            close = lef_lines.index("  END\n", at)
        except ValueError:
            fail(f"the OBS of MACRO {macro} has no END")
        if close > end:
            fail(f"the OBS of MACRO {macro} has no END")
        inserts[close] = obstruction
    elif obstruction:
        inserts[end] = ["  OBS\n"] + obstruction + ["  END\n"]
    result = []
    for index, line in enumerate(lef_lines):
        result.extend(inserts.get(index, []))
        result.append(line)
    counts = (sum(len(boxes) for cuts in to_port.values() for boxes in cuts.values()),
              sum(len(boxes) for boxes in to_obstruction.values()))
    return result, counts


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
    added, (in_pins, in_obstruction) = add_cuts(lines, macro, rects)
    with open(out, "w") as channel:
        channel.writelines(added)
    print(f"emq: {macro} LEF cuts: {in_pins} in pins, {in_obstruction} in obstructions")


if __name__ == "__main__":
    main(sys.argv)
