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

Magic's ``lef write`` puts every li, met1, met2 and met3 piece of a pin's net into its
LEF pin, and the QA kit's LEF check wants every LEF pin rectangle inside a labelled
shape. ``emq::label_pieces`` therefore labels, as the last step of every cell, each piece
of a signal pin's net that the source left without a label. It finds the pieces the way
the QA kit does, from the GDS layers that Magic generates with each net taken out in
turn, and prints how many it labelled (11 in emq_dfbbp_1 and 13 in emq_cmp42_1 when the
QA kit landed).
The li rails carry their own VGND and VPWR labels for the same reason.

A label must lie wholly on its own layer's paint, contacts left out. Magic otherwise cuts
the label back to the part that does, or moves it onto the contact, and writes the GDS
text in the middle of what is left. A label of SET_B on emq_dfbbp_1 came out 0.5 nm off
the manufacturing grid that way. ``emq::settle_label`` moves such a label onto the
nearest rectangle of that paint within the same shape. None of this changes a LEF, a
netlist or a device. Magic 8.3.629 leaves
every cut layer out of the LEF, and in the block the router then dropped its own via1 onto
a pin's met1 right where the cell has its via1 pair, merging the cuts into shapes that
break via.1a. ``template/lef_cuts.py`` therefore reads the cell's GDS and adds each mcon,
via1 and via2 cut that lies wholly inside the outline to the LEF. A cut that meets a
pin's shape on either of its metals goes into that pin's PORT, where the router may land
on it, and every other cut goes into the OBS. The rails' cuts, which straddle the edge,
stay out. Putting a pin's own cuts into the OBS instead would take away every access
point within a cut spacing of them, and a pin whose only access lies there would have
none (design review, the column block).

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

Compound cells
--------------

emq_cmp42_1 has 46 devices: XOR1 and XOR2 as Fig. 3(c), XOR3 as Fig. 4(a) (a
transmission-gate multiplexer from both polarities with an inverter for H3_P), XOR4 as
Fig. 5(a) (an inverter on CIN and two transmission gates), the two Fig. 6 multiplexers,
one inverter for X3_N, which the COUT multiplexer needs, and the inverters on S, C and
COUT. As one row cell its chains alone take 64 to 69 sites (a scratch search over chain
orders, at the commit that added the device chains), more than the 59 between two taps,
because every line that the two rows can't share needs a pad of its own in the single
pad row. It is therefore drawn two rows high, 44 sites wide.

A compound cell is built from tiles. Each tile is a row cell of its own, drawn with the
usual frame, chains and local wiring, and placed by ``emq::compound_top`` in the lower
row or, mirrored about the shared VPWR rail, in the upper row, so the cell's rails run
VGND, VPWR, VGND. The tiles stay Magic subcells in the GDS, each with its own implant,
hvtp and NPC bands as the row template draws them, and empty tiles fill the rows to the
cell's width.

==================  =====  =====  ====================================================
tile                row    sites  contents
==================  =====  =====  ====================================================
emq_cmp42_1_fill0   lower  2      rails and bands only
emq_cmp42_1_xor1    lower  15     XOR1, as emq_xnx2_1 (``emq::xor3c``), mirrored
emq_cmp42_1_cout    lower  12     COUT multiplexer and the COUT inverter
emq_cmp42_1_xor2    lower  15     XOR2, as emq_xnx2_1
emq_cmp42_1_sum     upper  12     XOR4's transmission gates and the S inverter, mirrored
emq_cmp42_1_inv     upper  6      the CIN and H3 inverters
emq_cmp42_1_xor3    upper  8      XOR3's transmission gates, mirrored
emq_cmp42_1_carry   upper  12     C multiplexer and the C inverter
emq_cmp42_1_fill1   upper  1      rails and bands only
emq_cmp42_1_invx3   upper  5      the X3 inverter, mirrored
==================  =====  =====  ====================================================

The order of the tiles was chosen by a scratch search that put the fewest nets across
any vertical cut (six) at the least total span. ``emq::tgpair`` draws the two
transmission gates of Fig. 6 in the shifted pattern of emq_mux2_1, with an output
inverter when asked, and ``emq::inverters`` one or two inverters on a shared rail
contact.

A tile offers each net that leaves it as a port: a via1 pair on the tile's met1, with a
met2 landing. The port sits where the net's met1 already is (a PMOS contact, a pad
landing, the select's met1) and where a met2 wire can leave it. Cell pins stay on li in
the tiles, at track crossings with two access points, and the top cell labels them over
a patch of li.

The top cell joins the ports on met2 and met3 with ``emq::route_nets``, a maze search on
a 0.05 um grid. A wire's centre keeps its half width plus the adopted spacing from every
other net's metal, and its half width plus half the spacing from the cell edge. A change
of layer is a via2 pair whose two landings must fit the same way, and it is kept off the
ports, so that a via2 pair never half covers a port's via1 pair. Steps cost
least along each layer's direction (met2 vertical, met3 horizontal), and a turn and a
via pair add cost, so routes keep few corners. A net that finds no way is searched again
through the routed nets at a cost, the nets in its way are taken up and queued behind
it, and the cell gives up after a fixed count of such retries. emq_cmp42_1 fixes its
order of nets in its source, allows 20 retries and uses 12, which its build prints. ``emq::notch_fill`` closes gaps under the spacing
between two pieces of one net, and ``emq::route_check`` then holds every pair of nets on
a layer to the adopted spacing and stops the build on any fault.

The search is slow in Tcl: emq_cmp42_1 takes about 7 minutes of one core to build, most
of it in the 12 retries. The routing uses met2 and met3, which the kit's hd cells leave
to the router, so the LEF carries met2 and met3 obstructions over most of the cell.

A cell two rows high fits only a pair of rows whose lower row has VGND at its bottom,
that is, every other row pair of a block. Its LEF keeps the unithd site and SIZE 20.24 by
5.44, with SYMMETRY Y alone, so that the placer never flips it onto a pair that runs
VPWR, VGND, VPWR. Sign-off's checks take it as a row cell: abutment places it in rows
5.44 um apart, and drc between taps at the same x in both rows.

The block must serve such a cell in two ways. The platform's tapcell staggers its taps
from row to row, which leaves at most 29 sites free in two rows at once, so the block
places the kit's tap at the same x in every row, 27.6 um apart. And pdngen drops via
stacks from the met4 straps onto the rails without regard to a cell's obstructions. In
ORFS the grid is built before placement, so the block takes the stacks' via1 to via3 and
their pads out of each emq_cmp42_1 once the cells are placed, before routing (the column
block document).

============  =====  ===============  =================  ==============================
cell          sites  area (um2)       two fa_1 (um2)     what sets the width
============  =====  ===============  =================  ==============================
emq_cmp42_1   44     110.11           40.04              the lower row, two XOR tiles
                                                         of 15 sites and the COUT tile
============  =====  ===============  =================  ==============================

The flip-flop
-------------

emq_dfbbp_1 has 32 devices in one row: the two clock inverters, the master and the slave
latch, each with a transmission gate at its input, a NAND2 forward gate and a clocked
NAND2 feedback gate, and the two output inverters. Q is inverted from the slave's storage
node S_N and Q_N from its NAND output S, so neither output's load reaches the other, and
with SET_B and RESET_B both low both outputs are low. The NMOS devices of both latches
form one chain from D to the slave's NAND output, so the master's NAND output and the
slave's input gate share a contact. In each latch the NMOS input gate shares its poly
line with the PMOS feedback clock (CLK_N in the master, CLK_P in the slave), and the NMOS
feedback stack shares its other two lines with the PMOS feedback pair. The order of each
stack is chosen for that: the master's clock device sits at the rail end, the slave's
between its RESET_B and S devices. Four lines stay single: the master's PMOS CLK_P and
NMOS CLK_P, and the slave's PMOS CLK_N and NMOS CLK_N.

Inside each latch the loop between the storage node and the NAND output takes most of
the row's routing. In the master, M crosses in the channel and runs on NMOS-level met1
to the NAND, M_N runs back in channel li to the feedback's pad and on to the slave's
input gate, and MKP joins its two contacts on PMOS-level met1. The slave swaps the two
resources: S_N crosses and runs in channel li to the NAND's pad and on to the Q
inverter's, S runs on NMOS-level met1 from the feedback's pad to the NAND and on
PMOS-level met1 to the Q_N inverter, and SKP joins its contacts on PMOS-level met1. The
four nets that reach both latches would need two more met1 levels than the row has, so
they run on met2, each at the level where its taps land:

========  =========  ==========================================================
net       met2 at y  taps
========  =========  ==========================================================
CLK_N     0.58       a via on its inverter's NMOS contact, and pad landings with
                     a bar down to NMOS level; the master's CLK_N line joins the
                     inverter's by poly under the NMOS row
CLK_P     1.13       vias on the pad landings of its three lines
RESET_B   1.58       pad landing and via as one block of met1 (``emq::channel_via``)
SET_B     2.14       the master's tap as RESET_B's, then a met2 step up at once; the
                     slave's by a bar from its pad up to PMOS level
========  =========  ==========================================================

Each pin has two access points, which ``emq::pin`` labels. The LEF carries met2
obstructions over the span of these tracks, from the CLK_N via at the left to the
slave's SET_B via, so a block's router crosses the flip-flop on met3 or above.

The chains alone take 19.76 um (43 sites). The cell is 47 sites, 58.81 um2 by sign-off's
``emq_dfbbp_1.area_um2``, against 44 set for it and the 26 sites (32.53 um2) of
sky130_fd_sc_hd__dfbbp_1. The pad row of the slave sets the width: between the master's
M pad and the slave's S_N pad it holds seven pads, 0.94 um apart at least, and the risers
of M_N and S_N, each 0.565 um from the pads beside it, which is 1.6 um more than the
chains need there. The 44 sites stay open on the pending list.

Rule table
----------

Each row gives the rule name as sky130A.tech spells it, the kit minimum, the adopted
value, the margin between them and, where the margin is under 0.03 um, the reason.
``tests/rules.test.tcl`` checks every minimum against the values that sky130A.tech gives
for that rule name, apart from licon.9 to psdm, which is measured on the kit's GDS. The
via1, met2, via2 and met3 rows, which the compound cells use, are held against the kit's
KLayout deck instead, because sky130A.tech states its via rules with the lower metal's
enclosure folded in (its via.1a row reads 0.26 um, the 0.15 um cut and twice via.4a);
via.1a, via2.1a and via2.4a, which the deck states without a value, are held against
those sums. The rows with less than 0.03 um of margin are the cut sizes (drawn exactly),
the minimum li, met1, met2 and met3 widths (only where no cut sits), and li.5, whose
0.08 um enclosure is taken vertically in a column that has no slack for more.
