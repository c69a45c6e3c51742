Characterisation
================

The characteriser in ``char/`` turns the netlist that ``signoff extract`` writes for each
cell (``build/extracted/NAME.spice``, with the wiring capacitance of the layout) into
Liberty at the two corners of the specification, and the typical Liberty into the
Verilog models with specify blocks. It is Tcl, and ngspice does every measurement with
the kit's models from ``libs.tech/combined``. A deck loads the MOS part of the corner's
section of ``sky130.lib.spice`` (its ``.param`` lines, parameter files and
``models_fet.spice``), since an extracted cell holds MOS devices and capacitors only. That
takes under a second where the whole section takes 9 to 10 s, and gives the same figures
to the last digit: ``tests/kit_models.test.tcl`` runs an inverter both ways, and the
decks of emq_mux2_1 at both corners and the setup deck of emq_dfbbp_1 at tt printed the
same values both ways.

=====================  =======================================================================
file                   contents
=====================  =======================================================================
char/library.tcl       the cells with their Liberty functions, the table grids, thresholds
char/logic.tcl         functions over input states, arcs and side states, a flip-flop's states
char/corners.tcl       the corners, read from the specification's ``[[corner]]`` tables
char/deck.tcl          the ngspice decks of combinational cells
char/flop_decks.tcl    the ngspice decks of a flip-flop
char/search.tcl        constraint searches in ngspice's control language, and their reader
char/results.tcl       the reader of what the decks print
char/liberty.tcl       table assembly and the Liberty writer
char/flop_liberty.tcl  the Liberty of a flip-flop
char/verilog.tcl       a Liberty reader and the specify writer
char/char.tcl          the command (``parts``, ``deck``, ``liberty``, ``verilog``)
char/run.sh            one ngspice run in its own folder, with its CPU time
=====================  =======================================================================

``make char`` writes one deck for each corner, cell and input pin, and one deck for the
states of each cell, into ``build/char/CORNER/NAME/PART/``; a flip-flop has decks of its
own (see Flip-flops). Each deck is one ngspice run on one thread, and make runs them side
by side. A deck loops over its side states and grid points in one session with
``alterparam`` and ``reset``, so the models are loaded once.
``build/lib/emq_tt_025C_1v80.lib`` and ``build/lib/emq_ss_100C_1v60.lib`` come from the
results, and ``make verilog`` writes ``build/verilog/NAME.v``. ``make views`` copies both
to ``lib/`` and ``cells/NAME/NAME.v``, and sign-off's rebuilt check holds the committed
copies to a fresh build.

Tables
------

Every delay and transition table, and the energy table of every output, is 5 by 5, input
transition by output load.

=====================  =========================================================
index                  points
=====================  =========================================================
input transition (ns)  0.01, 0.035, 0.1225, 0.4287, 1.5
output load (pF)       0.0005, 0.00172, 0.0059, 0.0203, 0.0696
=====================  =========================================================

The transitions span what the kit's hd cells give their neighbours and the loads span the
kit's drive-1 range. Both are log-spaced over the kit's own end points, and the centre
point (0.1225 ns, 5.9 fF) is also a grid point of the kit's 7 by 7 tables, which makes
the comparison below direct. Inputs carry ``max_transition`` 1.5 ns and outputs
``max_capacitance`` 0.0696 pF, the ends of the grid, except X of emq_xnx2_1, which carries
0.0059 pF (see Pass-gate outputs). Within those limits a cell of ours is tabled wherever
an hd row drives and loads it.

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

Pass-gate outputs
-----------------

X of emq_xnx2_1 and of emq_xnx2b_1 is joined to an input by an open pass gate, so the
input's driver charges X's load. In emq_xnx2_1 that also happens while the input holds
still: with A high and B falling, MP2 charges X from A's driver, an edge that no arc
holds. The tables come from ideal sources and the pin capacitance from the smallest load,
so neither carries the driver's share, and the cell's ``max_capacitance`` has to keep X's
load small enough that the tables still bound the path.

``benches/register_path.tcl`` measures that bound. Two of the kit's
sky130_fd_sc_hd__dfxtp_1 launch A and B, and X and X_N each drive the D pin of another
and a wire. OpenSTA reads the kit's Liberty and ours at the corner and gives the least
clock period, with a 0.05 ns clock edge and no skew. The extracted cell and the kit's
flip-flops (from its SPICE netlist) then run at exactly that period for 12 cycles, one
input toggling every cycle and the other held low or high, and the 16 captures of the
last 8 cycles are compared with A ^ B and its complement. Each cell gets three load runs:
every output at 20.3 fF or its limit if that is lower, every output at its limit, and X
alone at its limit with X_N carrying only the D pin, since with both at their limits the
path through X_N sets the period. The bench gives each output whose path does not set
that period such a run of its own.

=============  ========================  ======================================
cell           X ``max_capacitance``     wrong captures of 192 (tt, ss)
=============  ========================  ======================================
emq_xnx2_1     0.0059 pF                 0, 0
emq_xnx2b_1    0.0696 pF                 0, 0
=============  ========================  ======================================

The figures come from ``signoff sim signoff/emq.toml xnx2_register_path`` and
``xnx2b_register_path``, and sign-off's spec rows of the same names hold both cells at
zero. emq_xnx2_1 fails with a larger limit. With 20.3 fF on X, A toggling and B low, A's
driver, which OpenSTA loads with the 11.8 fF pin capacitance alone, charges X through
MP2 later than the tables allow for, and 4 captures at tt go wrong. With 69.6 fF the
B-toggling case above fails at both corners. emq_xnx2b_1 captures right in every run at
the grid's full load, so it keeps the grid's limit, and so does X_N of both cells, which
comes from an inverter.

Windows and steps
-----------------

Each edge gets a window of its ramp plus a settling time, ``base + per_load * load`` from
the cell's row in ``char/library.tcl``, stretched 1.8 times at ss. The values were set
from runs in which each output's last crossing of 2% and 98% of the supply was found at
the corners of the grid, with some margin. The characteriser stops if an output has not
come within 5% of its rail by the end of its window. The largest time step is 5 ps for
the single-row cells and 10 ps for emq_cmp42_1 at every input transition. It is set by
the output edge, not by the input ramp: behind their output stages the outputs switch in
tens of picoseconds however slow the input is, and the 20 and 80% points of such an edge
need several time points between them. Over the grid, 5 ps held every delay and
transition of emq_xnx2_1 within 2 ps of a 1 ps run, and 10 ps those of one side state of
emq_cmp42_1 within 2 ps of a 5 ps run. For the slow rows, every delay and transition of
the four combinational cells at 0.4287 and 1.5 ns and at 0.5 and 69.6 fF, in every side
state, lies within 5% or 2 ps of a run at a 1 ps step (2 ps for emq_cmp42_1) at both
corners. The largest error is in X1 to S falling of emq_cmp42_1 at 0.4287 ns and 0.5 fF,
1.65 ps (28.78 against 27.13 ps) at tt, 0.82 of the bound. Sign-off's spec row
mux2_slow_transition holds one such entry, Y of emq_mux2_1 rising from S at 1.5 ns and
0.5 fF, against a 1 ps run whose step, halved, moves it by 0.01 ps.

Flip-flops
----------

emq_dfbbp_1 has nine decks at each corner.

==================  ======================================================================
deck                contents
==================  ======================================================================
CLK                 at each grid point, a capture of 1 and of 0, then the clock's own edges
RESET_B, SET_B      at each grid point and state of CLK and D, the pin asserting from the
                    other state, its release and a second assertion
states              leakage in the 20 states of the inputs and the stored bit, pin charge,
                    and the energy of D moving with the clock still
setup, hold         a search for each edge of D and each pair of transitions
recovery, removal   a search for each of RESET_B and SET_B and each pair of transitions
width               the clock's high and low pulse capturing either level, and a low pulse
                    of RESET_B and SET_B in each state of CLK and D
==================  ======================================================================

With SET_B and RESET_B both low, Q and Q_N are both low, which the ff group gives as
``clear_preset_var1`` and ``clear_preset_var2`` L. Releasing one of them while the other is
still low moves an output (Q_N rises when SET_B is released first, Q when RESET_B is), and
no Liberty timing type describes that edge, so neither the Liberty nor the model times it.

With SET_B and RESET_B high both states are stable, so every run starts from an operating
point that a ``.nodeset`` on the nets of both latches (S, S_N, M and M_N) steers, and the
states deck checks the outputs at each operating point. Delay tables take the slowest
state of CLK and D, as for the combinational cells. The energy of an input's own edges,
in which no output moves, is the input pin's ``internal_power``, one row over its
transition, and the rest of an edge that moves the outputs is shared by Q and Q_N, so a
capture costs what ngspice gives once the clock's own energy is added back. Constraints
are 3 by 3 over the constrained pin's and the clock's transition at 0.01, 0.1225 and
1.5 ns, and pulse widths one row over the pin's own transition, which OpenSTA reads
without a complaint in sign-off's liberty check.

The cell works at an offset if every output ends within 10% of its rail, an output that
keeps its level never strays 10% from it, and an output that moves crosses half the supply
once and no more than 1% later after its edge than in a reference run with the edges far
apart. Each constraint is the least offset at which the cell works. Setup, hold, recovery
and every pulse are judged on edges that move both outputs (for hold, Q starts at the
level opposite to the one captured), and removal on outputs that keep their level.

We chose it to match sign-off's arcs check, as far as its reports show. That check runs
each constraint a little later than the table (15 ps at tt and 25 ps at ss in our runs),
where the cell must work, and 30% short of it, where it must show a glitch or a push-out
of 1% or more. We found the 1% by moving one setup entry of the kit's
sky130_fd_sc_hd__dfbbp_1 (D rising, CLK 10 ps, D 500 ps). Sign-off found the cell
disturbed at 205 ps and reported it working with under 1% push-out at 250 ps. A sweep of
our own at 2 ps steps puts the 1% push-out at 212 ps, the kit's 10% at 176 ps and the
failed capture at 165 ps. Push-out grows as the offset shrinks, so an entry at the 1%
point shows more than 1% in the run 30% short, as long as that run lies beyond the
search's last bracket. Near zero it need not, and the search refines such entries
(below). A first hold search kept Q at its level and judged glitches only. It gave 85.8
ps at tt for D rising at CLK 122.5 ps and D 10 ps, and sign-off, whose hold run moves Q,
found the cell still failing at 100.8 ps. With Q moving, the same entry is 163.3 ps.

Each search runs in ngspice's control language. It runs the reference, then both ends of
its bracket, and if the pass end works and the fail end does not, tries the points that
split the bracket into 8 parts, from the fail end, and halves the first part that ends
working a fixed number of times, 8 steps in all counting the scan as 3. The scan is
there because a cell need not work at every offset past its least: at ss with CLK high,
a low pulse of SET_B pushes Q out by 2% at 450 ps, under 1% from 480 ps, and just over 1%
again between about 660 and 780 ps, where its release meets Q still rising. A bisection
of the whole bracket settled at 799 ps, and sign-off found the cell working 30% short of
it. Sign-off's run 30% short of an entry must lie past the
last bracket, which a bracket of 3.3 ps at tt does not do for an entry under 11 ps, so
the search then halves the bracket again, at most 8 more times, until it is within a
tenth of the value or 0.5 ps. The reader takes the pass end of the last bracket, and
stops when the pass end fails or the fail end works, when the last bracket is wider
than the resolution or than a tenth of the value and 0.5 ps, and when either count of
steps is exceeded. The deck writer stops when a bracket needs more than 8 steps.

==============================  ==================================  ==================
search                          bracket (ns)                        resolution (ns)
==============================  ==================================  ==================
setup, hold, recovery, removal  -(0.35 R + 0.2 f) to 0.5 R + 0.3 f  0.002 f + 0.0034 R
width                           0 to 0.4 R + 0.5 f                  0.002 f + 0.0034 R
==============================  ==================================  ==================

R is the sum of the two full-swing ramps, each its transition over 0.6, and f is 1 at tt
and 1.8 at ss. The pass end of an offset lies half the ramps out because push-out still
feels the tail of a slow edge (setup for D falling at 1.5 ns is 1.1 ns at tt). The
searches take 20 ps steps with ``trtol`` 0.05, and the edge decks 5 ps steps at every
ramp, since the outputs switch sharply after a slow clock too. The windows settle for
0.6 ns and 55 ps per fF of load, the output stage's figure from emq_xnx2_1, and in the
make run below every output ended its window within 0.06% of its rail.

Sign-off's arcs check on Liberty from this characteriser, and on the kit's own, each with
the netlist that ``signoff extract`` writes for the cell:

=========================================  =======  ============  =================
Liberty and cell                           corners  arcs items    constraint items
=========================================  =======  ============  =================
kit's own, sky130_fd_sc_hd__dfbbp_1        tt       34 of 58      11 of 12
ours, sky130_fd_sc_hd__dfbbp_1             tt, ss   115 of 115    24 of 24
ours, emq_dfbbp_1                          tt, ss   84 of 84      24 of 24
=========================================  =======  ============  =================

The first two rows are ``signoff run CONFIG --only arcs`` on configurations of kind
models in a scratch folder, with the kit's layout extracted (``parasitics = "c"``), with
the characteriser before the scan and the refinement near zero. The kit's own Liberty
misses the pulse of RESET_B and many delays and transitions. The last row is
``signoff run signoff/emq.toml`` after ``make char`` and ``make views`` at commit 5bda967,
in which all 799 arcs items of the library pass and so do the liberty (OpenSTA and Yosys)
and logic checks. Its constraint items sit at one grid point each, with one pin at 10 ps
and the other at 122.5 ps; the entries at 1.5 ns rest on our own searches alone.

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

====================================  =================  =========  =========
arc                                   side state         rise (ps)  fall (ps)
====================================  =================  =========  =========
emq_xnx2_1 A to X_N                   B high (positive)  287        258
emq_xnx2_1 A to X_N                   B low (negative)   253        265
sky130_fd_sc_hd__xnor2_1 A to Y       positive           151        173
sky130_fd_sc_hd__xnor2_1 A to Y       negative           223        104
emq_mux2_1 A0 to Y                    S low (negative)   161        140
sky130_fd_sc_hd__mux2_1 A0 to X       positive           163        327
sky130_fd_sc_hd__mux2i_1 A0 to Y      negative           191        104
emq_dfbbp_1 CLK to Q                  rising edge        471        404
emq_dfbbp_1 CLK to Q_N                rising edge        569        561
sky130_fd_sc_hd__dfbbp_1 CLK to Q     rising edge        543        472
sky130_fd_sc_hd__dfbbp_1 CLK to Q_N   rising edge        437        480
====================================  =================  =========  =========

Our XNOR output comes from an inverter behind a pass-gate XOR, so it is 1.1 to 2.5 times
slower than the kit's complementary xnor2_1. Our multiplexer is one transmission gate and
an inverter. Its slower edge at this load (161 ps) is half the kit's mux2_1 (327 ps),
whose output is buffered, and close to the inverting mux2i_1 (191 ps). The figures come
from ``make char`` at the commit that adds this document.

Our flip-flop takes Q one inverter after the slave's storage node, so CLK to Q is 0.85
times the kit's dfbbp_1, and Q_N, behind the slave's NAND, 1.2 to 1.3 times. D drives
the master's transmission gate directly, which makes its capacitance 9.5 fF against the
kit's 1.6 fF, since the pin sees the master's node while CLK is low. The flip-flop rows
come from ``make char`` at commit 5bda967, the kit's from its tt Liberty, with the load
interpolated between 3.48 and 9.18 fF.

Budget
------

A deck's time goes into its transients: each deck loads only the MOS models (see the top
of this document), in under a second. emq_cmp42_1 takes most of it, with ten decks of 400
transients each (5 inputs, 16 side states, 25 grid points). ``make check`` starts a cell's
decks as soon as its layout is extracted, and prints the core-seconds, the number of
decks and the span from the first deck to the last. emq_cmp42_1's decks wait for its
layout, the longest single job of the build.

=====================  ========  ========
cell                   tt (s)    ss (s)
=====================  ========  ========
emq_xnx2_1             7         9
emq_xnx2b_1            9         12
emq_mux2_1             10        10
emq_cmp42_1            1,031     1,355
emq_dfbbp_1            281       293
all                    1,338     1,679
=====================  ========  ========

The decks of emq_dfbbp_1:

=================  ======  ======  ==============================
deck               tt (s)  ss (s)  ngspice runs at tt
=================  ======  ======  ==============================
CLK                14      16      25 transients
RESET_B            28      32      100 transients
SET_B              28      30      100 transients
states             12      13      20 operating points, 64 transients
setup              34      29      240 transients in 18 searches
hold               32      34      239 transients in 18 searches
recovery           35      35      221 transients in 18 searches
removal            35      35      236 transients in 18 searches
width              63      68      455 transients in 36 searches
=================  ======  ======  ==============================

==========  =======  ===========  ==============================  ============  ==========
cores       tests    layout, LEF  characterisation                sign-off      make check
                     and decks
==========  =======  ===========  ==============================  ============  ==========
2           63 s     1,773 s      3,017 core-seconds in 50 decks  326 s         2,162 s
==========  =======  ===========  ==============================  ============  ==========

Both tables come from ``CI=true bash .ci/run`` on a clean clone of commit 5bda967, pinned
to two cores with ``taskset -c 6,7``. Before the decks loaded only the MOS models, the same
run on commit 2b6dcae took 4,275 core-seconds of characterisation and 2,893 s of ``make
check`` on two cores, so close to the 50 minutes that CI may take there.
The cell's own step at every input transition (see Windows and steps) costs emq_cmp42_1
about 8% more. Its X3 deck at tt, run alone before and after that change, took 216 and
233 CPU seconds.
