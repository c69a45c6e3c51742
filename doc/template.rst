Row template and layout generator
=================================

Every emq cell is painted by Magic Tcl. A cell source in ``cells/NAME/NAME.tcl`` gives
its transistors as diffusion chains, and the procedures in ``template/`` place them and
paint everything else, taking every width, spacing and enclosure from the rule table in
``template/rules.tcl`` and every band edge from the frame parameters in
``template/frame.tcl``. The source then routes the cell with template procedures whose
x positions come from the placed chains, from li tracks (``emq::track k``, at
x = 0.23 + 0.46 k) and from offsets that the template computes, so a cell source holds no
band edge or rule value of its own.

Frame
-----

The frame matches sky130_fd_sc_hd, so our cells abut the kit's. The band edges below are
compared in ``tests/bands.test.sh`` with the kit's own GDS of sky130_fd_sc_hd__inv_1,
read with KLayout.

================  ==========================================
feature           value (um)
================  ==========================================
row height        2.72, on the 0.46 unithd site
met1 rails        0.48 wide, centred on y = 0 and y = 2.72
li1 rails         0.17 wide, with an mcon on every li track
nwell             x -0.19 to W + 0.19, y 1.305 to 2.91
nsdm              y -0.19 to 1.015, from the MASKHINTS_NSDM property
psdm              y 1.355 to 2.91, from MASKHINTS_PSDM
hvtp              y 1.25 to 2.72, from MASKHINTS_HVTP
npc               y 0.945 to 1.315, from MASKHINTS_NPC
areaid.standardc  the cell boundary, from the scnfet and scpfethvt device types
================  ==========================================

The kit draws NPC across the whole cell in its pad row (y 0.975 to 1.345 in inv_1), so
a pad near an edge keeps npc.2 against any neighbour. Ours is the same band around our
own pad row, 0.10 um beyond the pad cuts as Magic grows it.

Magic locks the standard-cell device types in the kit's tech file, so ``cell_begin``
unlocks scnfet and scpfethvt before it paints.

Device column
-------------

The column is derived from the frame and the rule table by ``emq::frame_derive``, which
stops with the name of the gap when a rule no longer fits. NMOS devices are nfet_01v8 at
W = 0.42 um and PMOS devices pfet_01v8_hvt at W = 0.84 um, both at L = 0.15 um. The
poly-contact row is placed first, licon.9 below the psdm band, and the NMOS top is then
the lower of two limits: the nsdm band less Magic's grow around n-diffusion, and
licon.14 below the contact row.

=========================  ===============  ==========================================
item                       y (um)           set by
=========================  ===============  ==========================================
NMOS diffusion             0.405 to 0.825   licon.14 plus margin below the pad cuts
NMOS contact cuts          0.495 to 0.665   licon.5c plus margin above the diffusion bottom
NMOS contact li            0.415 to 0.745   li.5 taken vertically
gate pad cuts              1.045 to 1.215   licon.9 plus margin below psdm at 1.355
gate pad li                0.965 to 1.295   li.5 taken vertically
channel li                 1.495 to 1.665   li.3 plus margin above the pad li
PMOS diffusion             1.515 to 2.355   nwell edge 1.305 plus diff/tap.8 and margin
PMOS contact cuts          2.095 to 2.265   licon.5c plus margin below the diffusion top
PMOS contact li            2.015 to 2.345   li.5 taken vertically
mcons on NMOS contacts     0.58             the cut row
mcons on PMOS contacts     2.165            met1.2 plus margin below the VPWR rail
poly under the NMOS row    0.15 to 0.30     poly.4 plus margin below the NMOS diffusion
=========================  ===============  ==========================================

sky130A.tech codes licon.9 only as 0.235 um from a poly contact to p-diffusion, and
neither KLayout deck codes the 0.110 um to psdm, so no DRC run sees it. The kit's own
inv_1 keeps its pad cuts exactly 0.110 um below the band, and ``tests/bands.test.sh``
measures that and our 0.140 um on the same GDS layers. Meeting both licon.9 and
licon.14 with margin moves the NMOS row 0.035 um below the plan's.

The plan stacked the two PMOS cuts across the 0.84 um width. We put them side by side
along the top of the diffusion instead, as on the NMOS side, and the space between the
pad row and the PMOS contacts becomes a li channel that runs the length of the cell.
The diffusion below the PMOS cuts adds 0.58 um of source or drain path, spread over the
0.77 um length of the contact, about 25 ohm in series with a device of several kilohms.

Device chains
-------------

A cell source lists each diffusion chain of each row as its nodes and gate nets in turn,
for example ``emq::chain n {VGND (A) N1 (B) X (A_N) B}``, and ``emq::place`` sets every x.
Neighbouring devices share one contact, and a node that joins exactly two diffusions and
no gate, and is no port, is the inner node of a stack and gets no contact. The distances
come from the rule table:

===========================  ==========  ================================================
distance                     value (um)  sum of adopted rules
===========================  ==========  ================================================
gate to gate over a contact  0.86        0.54 two cuts, 2 x 0.085 licon.11, 0.15 L
gate to gate over a stack    0.39        0.15 L, 0.24 poly.2
diffusion to diffusion       0.30        diff/tap.3
contact centre to its end    0.34        0.27 half a cut pair, 0.07 licon.5a
diffusion to the cell edge   0.165       diff/tap.3 less the kit's 0.135
===========================  ==========  ================================================

The NMOS and PMOS gates of one net share a poly line wherever the order of the two rows
allows: the placer takes the longest run of gate nets that both rows have in the same
order, and a shared line stands at the greater of the two rows' least positions. A gate
that is not shared keeps 0.39 um from every gate of the other row, because both reach
into the pad row. The options ``-start``, ``-space``, ``-apart`` and ``-at`` move the
rows, add room before a gate, keep a gate off a shared line and fix a gate's position.

Kit cells keep their diffusion 0.135 um from the edge, so ours keeps 0.165 um, and
diff/tap.3 holds at its adopted value against any kit neighbour.

Before it places anything, ``emq::place`` checks the chains against the cell's CDL device
by device, so a chain that names an unknown net, draws a device twice or leaves one out
stops the build, and so does a device whose model, W, L or m the template does not draw.
After placing, ``emq::place_check`` measures the result again against licon.11, poly.2,
diff/tap.3 and the cell edges, independently of how the x values were found. It also
requires room for a pad on every poly line: a position within 0.275 um of the line where
a pad covers it and keeps poly.2 from every line of another net. A line that the source
joins to another line of its net, under the NMOS row or along the pad row, is named with
``-joined`` and needs no pad of its own. Two gates of different nets 0.39 um apart leave
neither room for a pad, so a stack keeps that pitch only where one of its lines is joined.
``tests/chains.test.tcl`` holds the pitches against the sums above and runs the refused
cases.

Routing inside a cell
---------------------

A cell has one row of poly contacts, and every gate pad in it is two cuts wide, 0.70 um of
poly and 0.56 um of li. Two pads of different nets stand 0.94 um apart at least, 0.08 um
more than a contacted gate pitch, and a pad needs 0.565 um from a li strap. The pad row
therefore sets the width of a cell as often as the chains do. What joins the devices
uses these resources:

========================  ==================================================================
resource                  use
========================  ==================================================================
li strap                  a diffusion net from the NMOS contact to the PMOS contact above it
crossing                  a diffusion net whose PMOS contact sits in another column: li up
                          from the NMOS contact, along the channel, up into the PMOS contact
pad-row li                gate pads, and links from a strap to a pad beside it
poly lane                 a gate net along the pad row, under li but across no other poly
poly under the NMOS row   two NMOS gates of one net with no other NMOS gate between them;
                          ``emq::under`` refuses any other pair
channel li                one net at a time along the cell, above the pad row
met1 at four levels       NMOS contact level (0.58), pad level (1.13), channel level (1.58)
                          and PMOS contact level (2.165); each lands on li through two mcons
========================  ==================================================================

A met1 landing is 0.74 um long and 0.29 um high, so a pad-level landing and a
channel-level landing are only 0.16 um apart vertically and must not overlap along the
row. A met1 wire of one level crosses any li, but a step from one level to another
crosses every level between.

The transmission gates of the paper's modules put their NMOS and PMOS gates on opposite
nets, so three patterns are used:

- Shift the PMOS chain by one contact pitch, so that one gate line is shared and the two
  data nets and the output each cross one column. emq_mux2_1 does this. A pad on the
  shared S line would be boxed in under the output's crossing, so the line reaches the
  select inverter's S line under the NMOS row instead.
- Share the PMOS half's gate line with another NMOS gate of its net, and let the NMOS
  half stand past the end of the PMOS row. emq_xnx2_1 does this with the A line of the
  stack.
- Share both gate lines, and let the two data nets change sides. emq_xnx2b_1 does this:
  B_N crosses in the channel and B in pad-level met1.

Pins
----

Pins are labelled on li, and every pin keeps at least two access points: a crossing of
a met1 y track with an li x track where an L1M1 via lands inside the pin and clear of
other nets' metal. A strap or contact on a track gives points at y = 0.51 or 2.21, and a
pad gives points at y = 1.19 for each track it covers, unless another net's met1 at pad
or channel level comes within 0.14 um of the via. Where a pad has only one track, the
source widens it to two (``emq::pin_pad``) or adds a finger into the channel.

Magic's ``lef write`` puts every li and met1 piece of a pin's net into its LEF pin. A
pin net in several pieces, joined through poly or met1, therefore takes a label on each
piece, so that every LEF pin rectangle lies inside a labelled shape.

Cells
-----

The areas are sign-off's CELL.area_um2 from ``signoff run signoff/emq.toml``: before, at
the commit that added the cells, and now, at the commit of this table. Chains alone are
the placed diffusion with no routing, at the least start. The kit area is the LEF size of
sky130_fd_sc_hd__mux2i_1, which has our multiplexer's inverting function, and
sky130_fd_sc_hd__xnor2_1 for the two XOR cells. The kit's non-inverting
sky130_fd_sc_hd__mux2_1 takes 9 sites, 11.26 um2.

===========  ============  ===========  ============  =========  ==============  ========
cell         sites before  area before  chains alone  sites now  area now (um2)  kit area
===========  ============  ===========  ============  =========  ==============  ========
emq_mux2_1   22            27.526       6.29 um       14         17.517          10.01
emq_xnx2_1   21            26.275       6.29 um       15         18.768          8.76
emq_xnx2b_1  23            28.778       7.27 um       17         21.270          8.76
===========  ============  ===========  ============  =========  ==============  ========

What sets each width now:

- emq_mux2_1: the chain length. The inverters share one chain and the transmission gates
  another, shifted by one contact pitch, and the routing fits inside the 14 sites.
- emq_xnx2_1: the pad row. Past the X crossing, the A_N pad and the landing of B's
  pad-level met1 on its NMOS contact lie beyond the end of the chains, which alone would
  fit 14 sites.
- emq_xnx2b_1: the crossings. At the left column of the gates, B's landing must clear
  B_N's rise, and at the X contacts three met1 landings meet, which adds 0.25 um to the
  chains. 16 sites were set for it. The shifted pattern of emq_mux2_1 would give 16 sites
  of chains, but with the B inverter merged into the gate chain the shared A line loses
  its path under the NMOS row, and its pad is boxed in; no arrangement found routes in 16.
  The cell stays at 17 sites, on the pending list.

A row cell must also fit between two taps. The platform places taps with
``tapcell -distance 14`` in a checkerboard, so a row holds a tap every 28 um and leaves
59 sites between two of them, and ``cell_begin`` refuses a wider cell. The first and
last rows of a block hold a tap every 14 um, which a block run has yet to show.

Width budget of the next central cells
--------------------------------------

The chains of the two remaining central cells were placed by ``emq::place`` of the
commit that adds this section, in a scratch run, devices only, from scratch schematics
of the circuits we mean to draw. Neither the schematics nor the chains are committed
yet. A search tried random splits of each row into the fewest chains, in random orders
and orientations, and improved the best by swapping and reversing chains, 800 steps from
each of six starts, three seeds per cell. Where the placer found a line with no room for
a pad, the search widened the gap before the next line in steps of 0.1 um until every
line had its pad, and scored the row with those gaps.

emq_cmp42_1 has 46 devices: XOR1 and XOR2 as Fig. 3(c), XOR3 as Fig. 4(a) (a
transmission-gate multiplexer from both polarities with an inverter for H3_P), XOR4 as
Fig. 5(a) (an inverter on CIN and two transmission gates), the two Fig. 6 multiplexers
for COUT_N and C_N, one inverter for X4_N, which the C multiplexer needs, and the
inverters on S, C and COUT. emq_dfbbp_1 has 32: two clock inverters, a
transmission-gate input and a NAND2 forward gate in each latch, clocked NAND2 feedback
in each latch (master on SET_B, slave on RESET_B), and two output inverters.

============  ==================  =========================  =====  =====================
cell          chains (NMOS/PMOS)  chains alone               sites  room under 59 sites
============  ==================  =========================  =====  =====================
emq_cmp42_1   4 / 6               29.02 um, 11 of 35 shared  64     none
emq_cmp42_1   11 / 11             31.45 um, 22 of 24 shared  69     none
emq_dfbbp_1   4 / 4               19.21 um, 10 of 22 shared  42     17 sites
============  ==================  =========================  =====  =====================

The first compressor row is the best of the search. The second keeps the modules apart,
one chain each, with both lines of every transmission gate shared as in emq_xnx2b_1. In
the three drawn cells, where most lines are shared, routing added 3 to 10 percent to the
width of the chains.

emq_dfbbp_1 fits. At that routing cost it comes to 43 to 46 sites, so the 44 sites set
for it are within reach but tight.

emq_cmp42_1 does not fit between two taps at this density. Its best rows take 64 sites
before routing: each of the 24 lines that are not shared needs a pad of its own, and a
pad row of that length holds them only with gaps added. With the lines shared, the
chains take 69 sites. What would make it fit, nearest first:

- A double-height cell, two rows high, with XOR1, XOR2 and the COUT multiplexer (22
  devices) in one row and the rest (24 devices) in the other. The same search, with no
  gaps needed, puts their chains at 14.15 um (31 sites, 7 of 15 lines shared) and
  15.01 um (33 sites, 10 of 14 shared).
- The 3.33 um template of the next release, whose extra 0.61 um could hold a second row
  of poly contacts, so that pads of different nets need not stand 0.94 um apart. This
  has not been drawn.
- Two row cells instead of one, split the same way as the double-height cell.

A single cut on every poly contact would halve the pad, but the requirements' yield
goal rules it out, and XOR4 as Fig. 5(b) would save only two devices.

Rule table
----------

Each row gives the rule name as sky130A.tech spells it, the kit minimum, the adopted
value, the margin between them and, where the margin is under 0.03 um, the reason.
``tests/rules.test.tcl`` checks every minimum against the values that sky130A.tech gives
for that rule name, apart from licon.9 to psdm, which is measured on the kit's GDS. The
rows with less than 0.03 um of margin are the cut sizes (drawn exactly), the minimum li
and met1 widths (only where no cut sits), and li.5, whose 0.08 um enclosure is taken
vertically in a column that has no slack for more.
