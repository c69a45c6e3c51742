Characterisation
================

The characteriser in ``char/`` turns the netlist that ``signoff extract`` writes for each
cell (``build/extracted/NAME.spice``, with the wiring capacitance of the layout) into
Liberty at the two corners of the specification, and the typical Liberty into the
Verilog models with specify blocks. It is Tcl, and ngspice does every measurement with
the kit's models from ``libs.tech/combined``.

==================  ======================================================================
file                contents
==================  ======================================================================
char/library.tcl    the cells with their Liberty functions, the table grids, thresholds
char/logic.tcl      functions evaluated over input states, and the arcs with their side states
char/corners.tcl    the corners, read from the specification's ``[[corner]]`` tables
char/deck.tcl       the ngspice decks
char/results.tcl    the reader of what the decks print
char/liberty.tcl    table assembly and the Liberty writer
char/verilog.tcl    a Liberty reader and the specify writer
char/char.tcl       the command (``parts``, ``deck``, ``liberty``, ``verilog``)
char/run.sh         one ngspice run in its own folder, with its CPU time
==================  ======================================================================

``make char`` writes one deck for each corner, cell and input pin, and one deck for the
states of each cell, into ``build/char/CORNER/NAME/PART/``. Each deck is one ngspice run
on one thread, and make runs them side by side. A deck loops over its side states and
grid points in one session with ``alterparam`` and ``reset``, so the models are loaded
once. ``build/lib/emq_tt_025C_1v80.lib`` and ``build/lib/emq_ss_100C_1v60.lib`` come from
the results, and ``make verilog`` writes ``build/verilog/NAME.v``. ``make views`` copies
both to ``lib/`` and ``cells/NAME/NAME.v``, and sign-off's rebuilt check holds the
committed copies to a fresh build.

Tables
------

Every delay, transition and energy table is 5 by 5, input transition by output load.

=====================  =========================================================
index                  points
=====================  =========================================================
input transition (ns)  0.01, 0.035, 0.1225, 0.4287, 1.5
output load (pF)       0.0005, 0.00172, 0.0059, 0.0203, 0.0696
=====================  =========================================================

The transitions span what the kit's hd cells give their neighbours and the loads span the
kit's drive-1 range, so a cell of ours is tabled wherever an hd row drives and loads it.
Both are log-spaced over the kit's own end points, and the centre point (0.1225 ns,
5.9 fF) is also a grid point of the kit's 7 by 7 tables, which makes the comparison
below direct. Inputs carry ``max_transition`` 1.5 ns and outputs ``max_capacitance``
0.0696 pF, the ends of the grid.

Measurements
------------

The input is a straight ramp from rail to rail whose 20 to 80% time is the table's input
transition, the waveform that sign-off's arcs check uses. Delays are taken at 50% of the
supply and transitions from 20 to 80%, with a slew derate of 1, as in the kit. Every
output carries the table's load. At each grid point the pin rises and then falls in one
transient, so one run gives both edges of every output that follows the pin.

A side state is a state of the other inputs. An arc of an XOR-like cell changes its sense
with the side state, so each timing group holds one sense of one pin to one output, with
a ``when`` that lists the side states that give it. Each delay is the slowest of those
side states at that grid point, and its transition is the one of the same side state. For
emq_cmp42_1 that is 16 side states of each input, and sign-off compares each table with
the slowest side state that its ``when`` allows.

==================  ====================================================================
figure              measured as
==================  ====================================================================
leakage             supply current at an operating point, in every input state, with
                    ``when``; ``cell_leakage_power`` is the mean over the states
pin capacitance     charge that the pin's source gives over a rise and takes back over a
                    fall at 0.1225 ns, over the swing, with 0.5 fF on every output; the
                    largest over the side states
energy              supply charge times the supply over the window of each edge, less the
                    leakage of the state the edge leads to, less C V^2 of each output that
                    rose where the supply gave at least half its charge; shared equally by
                    the outputs that moved, and averaged over the side states of the group
==================  ====================================================================

The charge rule in the energy matters for the pass-gate outputs. When B of emq_xnx2_1
passes to X, the input's driver charges the load and the supply gives next to none of its
charge, so taking C V^2 off the supply's energy would give a large negative energy. The
pass-gate inputs (B of emq_xnx2_1 and emq_xnx2b_1, and the data inputs of emq_mux2_1 and
emq_cmp42_1) also show a capacitance that depends on the side state and on the load
beyond the pass gate. The Liberty gives the largest, taken at the smallest load.

Windows and steps
-----------------

Each edge gets a window of its ramp plus a settling time, ``base + per_load * load`` from
the cell's row in ``char/library.tcl``, stretched 1.8 times at ss. The values were set
from runs in which each output's last crossing of 2% and 98% of the supply was found at
the corners of the grid, with some margin. The characteriser stops if an output has not
come within 5% of its rail by the end of its window. The largest time step is 5 ps for
the single-row cells and 10 ps for emq_cmp42_1, and up to 20 ps on slow ramps. Over the
grid, 5 ps held every delay and transition of emq_xnx2_1 within 2 ps of a 1 ps run, and
10 ps those of one side state of emq_cmp42_1 within 2 ps of a 5 ps run.

Verilog
-------

``cells/NAME/NAME.v`` is the functional model with a specify block. Each timing group of
the typical Liberty gives one path, with its ``when`` as the condition, its sense as the
polarity, and the entries of ``cell_rise`` and ``cell_fall`` at the centre of the table
(0.1225 ns, 5.9 fF) as its delays. The first line of each file says so.

Results
-------

Delays at the centre of the tables at tt, against the kit's own tt Liberty interpolated
at the same point. The kit's emq_mux2_1 counterpart is non-inverting, so its inverting
sky130_fd_sc_hd__mux2i_1 is given too.

==============================  =====================  ===========  ===========
arc                             side state             rise (ps)    fall (ps)
==============================  =====================  ===========  ===========
emq_xnx2_1 A to X_N             B high (positive)      287          258
emq_xnx2_1 A to X_N             B low (negative)       253          265
sky130_fd_sc_hd__xnor2_1 A to Y positive               151          173
sky130_fd_sc_hd__xnor2_1 A to Y negative               223          104
emq_mux2_1 A0 to Y              S low (negative)       161          140
sky130_fd_sc_hd__mux2_1 A0 to X positive               163          327
sky130_fd_sc_hd__mux2i_1 A0 to Y negative              191          104
==============================  =====================  ===========  ===========

Our XNOR output comes from an inverter behind a pass-gate XOR, so it is 1.1 to 2.5 times
slower than the kit's complementary xnor2_1. Our multiplexer is one transmission gate and
an inverter. Its slower edge at this load (161 ps) is half the kit's mux2_1 (327 ps),
whose output is buffered, and close to the inverting mux2i_1 (191 ps). The figures come
from ``make char`` at the commit that adds this document.

Budget
------

The decks of both corners take 1,750 to 2,040 core-seconds, about 1,700 of them for
emq_cmp42_1, whose ten decks hold 400 transients each (5 inputs, 16 side states, 25 grid
points). ``make check`` starts a cell's decks as soon as its layout is extracted, and
prints the core-seconds, the number of decks and the span from the first deck to the
last. emq_cmp42_1's decks wait for its layout, the longest single job of the build.

=======  =====================  ===============  ==========================
cores    layout, LEF and decks  core-seconds     whole CI (``.ci/run``)
=======  =====================  ===============  ==========================
8        590 s                  1,747            709 s
2        1,314 s                2,039            1,595 s
=======  =====================  ===============  ==========================

The 8-core row is ``CI=true bash .ci/run`` on a clean clone of commit fc7fa88, and the
2-core row the same on commit 6527bdd, pinned to two cores with ``taskset -c 0,1``.
