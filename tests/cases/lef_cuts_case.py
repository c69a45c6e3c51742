"""Writes the GDS cases of tests/lef_cuts.test.sh into a folder: cell emq_case_cuts,
3.0 by 2.72 um, with cuts just inside and just past its outline, on a pin and on two
pins, and one cut that is no rectangle."""
import sys

import klayout.db as db

MCON, VIA, VIA2 = (67, 44), (68, 44), (69, 44)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("emq_case_cuts")
    for (layer, datatype), box in shapes:
        index = layout.layer(layer, datatype)
        if isinstance(box, db.Polygon):
            cell.shapes(index).insert(box)
        else:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(path)


folder = sys.argv[1]
write(f"{folder}/cuts.gds", [
    (VIA, (1.000, 1.000, 1.150, 1.150)),     # inside
    (MCON, (0.000, 0.500, 0.170, 0.670)),    # its edge on the outline's left edge: kept
    (MCON, (-0.005, 1.500, 0.165, 1.670)),   # 0.005 past the left edge: left out
    (VIA2, (2.800, 2.520, 3.000, 2.720)),    # its corner on the outline's corner: kept
    (VIA2, (2.800, 2.525, 3.000, 2.725)),    # 0.005 past the top edge: left out
    (MCON, (1.000, -0.085, 1.170, 0.085)),   # a rail's cut: left out
    (MCON, (0.500, 0.500, 0.670, 0.670)),    # on pin A's li: into A's PORT
])
write(f"{folder}/shared.gds", [
    (VIA, (1.900, 1.000, 2.050, 1.150)),     # on the met1 of pins A and B at once
])
write(f"{folder}/none.gds", [((66, 20), (0.0, 0.0, 1.0, 1.0))])
write(f"{folder}/crooked.gds", [
    (VIA, db.DPolygon([db.DPoint(1, 1), db.DPoint(1.3, 1), db.DPoint(1.3, 1.15),
                       db.DPoint(1.15, 1.15), db.DPoint(1.15, 1.3), db.DPoint(1, 1.3)]).to_itype(0.005)),
])
