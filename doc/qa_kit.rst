Library QA kit
==============

The QA kit signs off row cells before they go into a sky130_fd_sc_hd flow. It is Tcl
that runs inside Magic in batch mode, reads one GDS, and judges each cell named on the
command line with a set of checks. Each check writes one report per cell, and a
summary gathers one line per cell and check. We run it on our own cells, on the kit's
hd library, and on any other group's cells.

This part holds the runner and three checks: grid, pin access, and LEF against GDS.
The wells, abutment and yield checks follow on the same runner and stand in
``signoff/pending`` until then.

Running it
----------

The runner is ``qa/run.tcl``::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        qa/run.tcl [--lef FILE]... [--schematic PATH] [--only CHECKS] [--all] [--batch K/N] \
        GDS OUT [CELL ...]

``--lef`` names the LEF files that hold the cells' macros, which the pin-access and LEF
checks need, and ``--schematic`` a CDL or SPICE file (or a path with ``{cell}``) for
sign-off's lef group, which the kit's own cells do not need. ``--all`` takes every structure of the GDS, and ``--batch K/N``
every Nth of them from the Kth. The exit status is 0 when every item passes or is
N/A, 1 on a finding, and 2 when a check cannot run.

=====================================================  ===========================================
make target                                            what it runs
=====================================================  ===========================================
``make qa``                                            our cells, each with its committed LEF and
                                                       its CDL; fails on any failing item
``make qa CELLS="..."``                                some of our cells
``make qa GDS=FILE LEF="FILES" CELLS="..." [CDL=F]``   another group's cells, into
                                                       ``build/qa-NAME``; fails the same way
``make qa-kit``                                        every cell of the kit's hd GDS with its two
                                                       LEF files, 16 batches under ``make -j``;
                                                       reports findings, fails only when a check
                                                       cannot run
``make qa-compare``                                    the six comparison cells and the tap cell,
                                                       as CI runs them
=====================================================  ===========================================

``make`` runs ``make qa`` after the build. ``qa/summary.tcl`` writes
``OUT/summary.txt`` and prints it with each failing item under its line. The summary of
our cells is committed as ``reports/qa_summary.txt``.

How a cell is read
------------------

The runner reads the GDS twice. Our own reader (``qa/gds.tcl``) walks the stream
first: it lists the structures, so a name the GDS lacks fails at once (Magic would
make an empty cell for it), and it keeps each structure's labels and pin shapes with
their coordinates as written. Magic snaps off-grid input to its own grid as it reads,
so the grid check takes its coordinates from this reader. Magic then reads the GDS
once for all the cells of the run.

For each cell the runner requires a boundary (Magic's FIXED_BBOX, which its GDS reader
takes from prBoundary, areaid.standardc or the pad-cell area) and at least one port
label, then flattens the cell and reads the GDS layers that Magic generates for output
(``cif see`` over the cell, saved with ``feedback save``). So the kit's drawn shapes
and ours, with their contacts, read alike. Labels come from the cell's own top level,
ports and plain labels both. pwell has no output layer, so its shapes are Magic's pwell
paint.

The pins of a cell are its port labels, the texts of its structure on a layer that has
pin shapes, and the pins of its LEF macro. Magic makes no port of a text that lies
outside its pin shape, as RESET_B of the kit's dfbbp_1 does, so its ports alone would
leave such a pin unjudged. The GDS carries no pin use, so a signal pin is one that the
LEF does not give USE POWER or GROUND.

Every limit is read from the kit's and the platform's own files, and none is written
in a check.

======================================  =====================================================
limit                                   source
======================================  =====================================================
manufacturing grid, 0.005 um            technology LEF (sky130_fd_sc_hd__nom.tlef)
site, 0.46 by 2.72 um                   technology LEF, the site named by PLACE_SITE in the
                                        platform's config.mk
L1M1 and M1M2 vias                      technology LEF, every DEFAULT via
met1 and met2 spacing                   technology LEF, SPACINGTABLE (0.14 um, 0.28 um at
                                        3 um wide)
li1, met1 and met2 tracks               the platform's make_tracks.tcl
pin and boundary layers of the GDS      Magic's sky130A.tech, its GDS output and input styles
two access points a signal pin          the specification
======================================  =====================================================

Reports
-------

A report has one line per item: the verdict (pass, fail or n/a), the item, the measured
value and, after a bar, the limit. It ends with ``counts: P pass, F fail, N n/a``. A check
that finds nothing to judge gives one n/a item with its reason (the tap cell has no
signal pin), which the summary shows as N/A and never as PASS. A check that cannot run
writes ``error:`` with the reason and no counts line, and its summary line says ERROR.
A cell that cannot be loaded (no structure of that name, no boundary, no pin) gets one
``load FAIL`` line with the reason. ``qa/summary.tcl`` holds every summary line to its
report's counts and fails a report that is missing or has no counts line. An example
line of the pin-access report::

    pass  pin A0                   2 points: (5.750, 0.510) L1M1_PR, (4.830, 2.210) L1M1_PR | at least 2

Checks
------

============  =========================================================================
check         items
============  =========================================================================
grid          origin of the boundary at 0,0; width a whole number of sites; height a
              whole number of rows; per pin, every label and pin shape (the pin-layer
              shapes that hold one of its labels) on the manufacturing grid, and each
              label inside a pin shape; pin shapes that hold no label, on the grid too
pin access    per signal pin, its access points, at least two
lef           sign-off's lef items for the cell, and per LEF pin, each of its shapes
              inside a shape that carries the pin's label
============  =========================================================================

Grid. The boundary is the bounding box of the cell's shapes on the GDS input's boundary
layers, measured in the stream's own units. A double-height cell such as emq_cmp42_1
passes with two rows. A label 1 nm off the grid fails its pin, though Magic itself
would snap it. A path's edges lie half its width from its centre line, so its points
and its half width must all be on the grid.

Pin access. A cell with no LEF macro fails, since its pins' use is unknown. An access
point is a place where a met1 y track (y = 0.17 + 0.34 j) crosses
an li1 x track (x = 0.23 + 0.46 k) and a default L1M1 via lands with its li1 square
inside one of the pin's li1 shapes (a li1 shape that carries one of its labels), and
its met1 landing keeps the LEF spacing from every met1 shape of another net, the rails
included. The first of the technology LEF's vias that fits is named. A pin labelled on
met1 is reached the same way through M1M2 vias at met2's x tracks, which lie on the
same x as li1's, with the via's met1 inside the pin and its met2 clear of other nets'
met2. Other nets are found by Magic itself: the pin's net is selected from its labels
and deleted in a fresh flat copy, and what is left is the blockage. Both track grids
stay fixed relative to the cell, because the row is eight met1 pitches and the site
one li1 pitch. For example, a li strap from 0.34 to 1.36 um on x track 0.23 holds
three points, at y = 0.51, 0.85 and 1.19, and the landing at 0.51 keeps 0.155 um from
the VGND rail against the 0.14 that met1 needs. Cut-to-cut spacing of the new mcon is
not judged, because every other net's mcon lies under that net's met1.

LEF against GDS. The kit writes a sign-off configuration for the cells of the run
(kind cells, kit sky130, the GDS, the LEF files and the schematic), runs ``signoff run
CONFIG --only lef`` once, and reports sign-off's items for each cell as ``signoff
size``, ``signoff pins`` and ``signoff cover``. A run that gives no report.json or no lef
section is an ERROR for every cell. The kit adds what sign-off does not judge: each
shape of each LEF pin must lie inside a shape, on its own layer, that carries a label
of that pin. A cut in a pin (our LEFs carry them) must lie inside a labelled shape of
either of its metals. Sign-off passes a LEF pin shape on any metal of the pin's net,
so an unlabelled piece joined through poly or met1 passes there and fails here. A cell
whose LEF is missing fails both parts.

Our own cells
-------------

Magic writes every piece of a pin's net into the LEF pin, so the template labels every
li and met1 piece of each signal pin's net (``emq::label_pieces``, finding the pieces as
the kit does) and labels the li rails with the met1 rails. A label must also lie wholly
on its own layer's paint, contacts left out, or Magic cuts it back and writes the GDS
text in the middle of what is left, which put a label of SET_B of emq_dfbbp_1 off the
grid. ``emq::settle_label`` moves such a label onto that paint. None of this changes a
LEF, a netlist or a device.

The kit's cells
---------------

``make qa-kit`` judges all 446 cells of the kit's hd GDS in about 20 s on 8 cores, and
doc/kit_review.md lists every failing item, with the run that made it. Most findings are
pin access. The kit places many pin shapes off our track grid: the A pin of inv_1 is li
from x = 0.32 to 0.65 um, which holds the via's 0.17 um square neither at track 0.23 nor
at 0.69, so it has no access point by this rule, though a router reaches it off the
grid. The LEF findings are mostly pins whose LEF shapes lie on met1 while the GDS labels
them on li (RESET_B of dfrtp_1), the tap cell's well rectangles in its supply pins, and
double-height lpflow cells whose LEF is two rows while their GDS boundary is one. A few
cells carry labels off the manufacturing grid (a222oi_1 at y = 0.123 um) or outside their
pin boxes, and macro_sparecell has no boundary, so it is not judged.

Tests and faults
----------------

``tests/qa_units.test.tcl`` covers the procedures without Magic: shapes, containment,
gaps, least and greatest in both orders, the kit's files with missing and garbled
inputs, the GDS reader on missing, garbled and cut-off files, sign-off's report without
its lef section, and the access points of a strap and of a blocked landing against
the counts above. ``tests/qa_run.test.sh`` paints the cells of
``tests/cases/qa_cells.tcl`` in Magic and runs the kit on them.

==============================  ===============================================
case                            result
==============================  ===============================================
width 3 sites, and 0.005 um     width passes, and fails alone
more
origin 0.005 um right           origin fails alone
label 1 nm right (GDS edited    that pin's grid item fails alone
by ``qa_nudge_label.tcl``)
pin with three, two and one     3 points (the count above), 2 pass, 1 fails
access points
two rows high, a signal strap   height passes with 2 rows, and the strap is
across the middle row edge      judged as a signal pin by its LEF use
pin shape a GDS path 0.175 um   that pin's grid item fails
wide (written record by record
by ``qa_records.tcl``)
label outside its pin box       its grid item fails, and pin access still
                                judges the pin
a NODE element                  read past; the cell is judged
another net's met1 0.135 and    one point lost and the pin fails; both kept
0.14 um from a landing
pin on met1                     two points through M1M2_PR
li piece joined through met1    that pin's LEF item fails, sign-off's pass
with no label
LEF rectangle 0.005 um past     that pin's LEF item fails
its shape
LEF missing                     sign-off's item and the pin shapes item fail
no boundary, no pin, name not   load FAIL with the reason
in the GDS
GDS missing or garbled          the run stops with exit status 2
no LEF, or no check named       the run stops with exit status 2, or pin
                                access fails for a cell with no macro
report without its counts       the summary fails with an ERROR line
line, or missing
==============================  ===============================================

The requirements' faults for these checks are patches in ``tests/faults``, each with a
``[[fault]]`` entry whose command is ``make qa CELLS=emq_mux2_1``.
``tests/qa_faults.test.sh`` applies each to a copy, builds the cell there and compares
every item with the clean cell's.

=====================  ====================================  ======================================
fault                  patch                                 items that fail
=====================  ====================================  ======================================
width_off_site         boundary of emq_mux2_1 0.005 um past  grid width, and sign-off's size item,
                       14 sites, LEF unchanged               since the LEF keeps 14 sites
pin_off_track          S's li finger 0.05 um off track 4,    pin access, pin S (one point left)
                       LEF following it
=====================  ====================================  ======================================

The width fault cannot fail one item alone. A LEF that keeps the 14 sites differs from
the wider boundary, and a LEF true to the boundary is no whole number of sites, which
sign-off's size item also fails. Every other item of the cell passes.
