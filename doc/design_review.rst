Design review
=============

The plan went through a design review before any design work, and each change to it
goes through the same kind of review, by a reviewer who gets only the requirements and
the plan. Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it.
"Sign-off run" means ``signoff run signoff/emq.toml`` in ``make check``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A poly-contact licon at 1.295 um with PMOS diffusion at 1.515 um is 0.22 apart,
       and licon.9 with psdm.5a needs 0.235, 0.265 with margin.
     - blocker
     - The pad row is derived from the rule table, and ``frame_derive`` stops when a
       gap no longer fits. After row 14 it sits at 1.045 to 1.215 um, 0.30 um from
       the PMOS diffusion.
     - Sign-off drc on all three cells; ``tests/frame.test.tcl`` (a rule of 0.301 um
       fails, 0.300 passes).
   * - 2
     - NMOS diffusion up to 0.905 um grows nsdm to 1.03 um, above the kit's 1.015 band,
       and leaves implant notches at each abutment.
     - blocker
     - The NMOS top is at most the band less Magic's 0.125 um grow and margin
       (0.86 um); after row 14 licon.14 sets it lower, at 0.825 um.
     - Sign-off abutment and drc; ``tests/bands.test.sh`` against the kit's inv_1 GDS.
       The QA abutment band item is not yet run: it comes with the QA kit.
   * - 3
     - A two-cut poly pad with li.5 taken along the row is 0.76 um wide and leaves
       0.16 um between pads at a 0.92 um pitch.
     - blocker
     - li.5 is taken vertically (pads 0.56 um of li), same-net gates share a pad or a
       poly lane, transmission-gate halves sit in different columns, and the extra
       width is accepted. Routing rules in ``doc/template.rst``.
     - Sign-off drc and lvs on all three cells. The QA yield list of single cuts is
       not yet run: it comes with the QA kit.
   * - 4
     - Synthesis picks the kit's flip-flops and never maps emq_dfbbp_2; the core cells
       do not exist when the central cells must route.
     - blocker
     - Instantiate our flip-flops and compressors by name, the kit's flip-flops are
       don't-use, and the first block uses the five central cells.
     - Sign-off routed on the column block, which holds every row cell
       (``doc/block.rst``).
   * - 5
     - The kit's cells carry no MASKHINTS properties, so bands read from properties see
       nothing on xnor2_1.
     - serious
     - Bands are read from the layers Magic generates for output.
     - Not yet run: comes with the QA kit.
   * - 6
     - 7 by 7 tables, two runs per non-unate point and 12-step searches need 63 to 89
       minutes of CI on two cores.
     - serious
     - 5 by 5 tables, searches of at most 8 steps, kit cells outside CI.
     - Not yet run: comes with the characteriser. Stage times of each landing are in
       its closing note.
   * - 7
     - met1 x tracks slide against the 0.46 um site, so a crossing counted there is on
       a track in 1 placement of 17.
     - serious
     - Access points are met1 y tracks crossing li x tracks, both fixed to the cell.
       Cell sources place pins on li tracks.
     - The QA pin-access check, ``tests/qa_units.test.tcl`` and ``tests/qa_run.test.sh``
       (a count from the coordinates), and the fault ``pin_off_track``.
   * - 8
     - A build that copies generated LEF over the committed file makes ``[[rebuilt]]``
       compare a file with itself.
     - blocker
     - The build writes only under ``build/``; ``make views`` copies and CI never runs
       it; sign-off reads the committed LEF.
     - Sign-off rebuilt on the three LEF files, and the fault
       ``lef_size_one_site_short``, which sign-off lef catches.
   * - 9
     - Magic makes an empty cell for a name it cannot find, and every QA check then
       passes.
     - serious
     - Check the name against the GDS, require a boundary and a pin, fail a check
       with no items.
     - ``tests/qa_run.test.sh``: a name the GDS lacks, a cell with no boundary and one
       with no pin each give ``load FAIL``, and a check with no item is an error.
   * - 10
     - A build that stops on Magic's DRC count cannot build the nwell-notch fault.
     - serious
     - The build prints Magic's count and never stops on it.
     - The Makefile layout rule; the nwell-notch fault itself comes with the QA wells
       check.
   * - 11
     - The kit's tap cell abuts the standard bands legally but with different band
       edges, so "bands must line up" fails every cell beside it.
     - serious
     - Differing bands are judged by the implant width and spacing rules.
     - Not yet run: comes with the QA abutment check. Sign-off abutment already places
       our cells beside the kit's cells.

Second review of the plan
-------------------------

Both cases held for the plan. Neither part is built yet, so the rule is written into
``doc/qa_kit.rst`` and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - An li strap feeds two met1 jumpers of one net, each on one mcon. Grouped by
       upper net, the two cuts pass as a pair, yet an open in either floats a gate.
     - serious
     - Group cuts by the lower shape and the connected upper shape.
     - ``req:case:yield_two_jumpers``: the yield check's test case with two jumpers.
   * - 13
     - ``make qa GDS=FILE CELLS=...`` takes no LEF, so another group's cell with a LEF
       one site short passes every QA line.
     - serious
     - ``make qa`` and ``make qa-kit`` take the LEF and run sign-off's lef group for
       the named cells, and fail on a missing LEF.
     - ``tests/qa_run.test.sh``: a missing LEF fails sign-off's item and the kit's
       pin shapes item.

Review of the template change
-----------------------------

The change to the template (PMOS cuts side by side, the li channel, the in-cell routing
rules and the cell widths) and the two QA kit rules went to one reviewer with the
requirements and the changed plan. The reviewer worked the cases below with the kit's
files and Magic, KLayout and tclsh in a scratch folder.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - Pad cuts at 1.08 to 1.25 um sit 0.105 um below the psdm band at 1.355 um, and
       licon.9 asks 0.110 um. Magic's tech file codes licon.9 only as 0.235 um to
       p-diffusion and neither KLayout deck codes it, so sign-off drc passes. The kit's
       inv_1 keeps exactly 0.110 um.
     - serious
     - A rule row for licon.9 to psdm (0.110, adopted 0.140). The pad row is placed
       from it and the NMOS row moves down 0.035 um.
     - ``tests/bands.test.sh`` measures 140 nm on the template inverter and 110 nm on
       the kit's inv_1, and a case at 105 nm fails; ``tests/frame.test.tcl``.
   * - 15
     - ``tapcell -distance 14`` leaves 59 sites between two taps of a row. At 2.4 to 3.3
       times the kit's width, emq_dfbbp_1 and emq_cmp42_1 would come to 64 to 110
       sites and could not be placed.
     - blocker for those cells
     - ``cell_begin`` refuses a cell over 59 sites. The generator must be made denser
       before the compressor and the flip-flops are drawn.
     - ``tests/frame.test.tcl`` (59 sites start, 60 are refused). emq_cmp42_1 is drawn
       two rows high in 44 sites (row template document, compound cells), and sign-off
       drc passes it between taps in the sign-off run of the commit that adds it. The
       density of emq_dfbbp_1 stays open under ``req:cell:emq_dfbbp_1``. The column
       block places both cells between taps 60 sites apart.
   * - 16
     - A pin that drives only gates has access points only on its pad, and another
       net's pad-level met1 over the pad removes them.
     - serious
     - Such a pin gets li fingers into the channel. The case did not hold for the
       built cells: S of emq_mux2_1 and A of emq_xnx2b_1 keep two points each at
       y = 1.53 through their fingers, and A of emq_xnx2_1 keeps four.
     - A one-off KLayout count on this commit's LEF, not committed. The lasting check
       is the QA pin-access check, run on every cell in CI.
   * - 17
     - Magic writes every li and met1 piece of a pin's net into its LEF pin, and the
       pieces joined through poly or met1 carried no label, so their rectangles lay
       inside no labelled shape. Sign-off lef passes this.
     - serious
     - A label on every piece of S, A, B and X.
     - A one-off KLayout check on this commit found no unlabelled pin rectangle, where
       it found 5, 24 and 22 before. The QA LEF item now checks it in every CI run, and
       the template labels every piece itself (QA kit review below).
   * - 18
     - The routing table let NMOS-level met1 pass a met1 bar, which lands at the same
       height, and the two nets would short.
     - minor
     - The table now says NMOS-level met1 cannot cross a met1 bar.
     - Sign-off lvs on every cell.
   * - 19
     - The extra PMOS source or drain path below the cuts is 0.58 um, not 0.45 um.
     - minor
     - Corrected; about 25 ohm, still negligible.
     - Hand calculation from the column table.
   * - 20
     - The QA kit did not say which LEF it checks for our cells. With ``build/lef`` it
       would miss the planted LEF SIZE fault, which patches the committed LEF.
     - minor
     - ``make qa`` checks the committed ``cells/NAME/NAME.lef``.
     - The fault ``width_off_site``, whose committed LEF keeps 14 sites, fails
       sign-off's size item in ``make qa``.

Review of the device chains
---------------------------

The chain placer, the routing procedures that came with it and the three cells redrawn
with it went to one reviewer with the requirements and the changed plan (this repository's
row template document). The reviewer built the cases below with the template in a scratch
folder, ran Magic's DRC and extraction and the kit's KLayout deck, and scanned the seams
of each cell against itself, its mirror and the kit's 427 hd cells. No ngspice, netgen or
sign-off run was part of the review. Cases that held: every signal pin of the three cells
keeps two access points, the seams show no error at the kit's minimum, rows abutted above
and below pass the kit's deck, and the poly under the NMOS row keeps 0.255 um from the
kit's poly across a row edge.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 21
     - A clocked inverter, ``n {VGND (A) n1 (EN) Y}`` and ``p {VPWR (A) p1 (EN_N) Y}``, is
       placed with the EN line 0.39 um from the A and EN_N lines. No pad fits, and a pad
       drawn anyway joins EN to EN_N, which only LVS sees.
     - serious
     - ``place_check`` requires room for a pad on every poly line: a position where a
       pad covers the line and keeps poly.2 from every line of another net. A line that
       the source joins to another line of its net is named with ``-joined``.
     - ``tests/chains.test.tcl``: EN fails with its PMOS neighbour moved 0.935 um and
       passes at 0.94 um; a joined line with no other line of its net fails.
   * - 22
     - ``emq::under`` drew poly under the NMOS row across an S_N gate, joining S and S_N
       with no error.
     - minor
     - ``under`` refuses ends that are not two NMOS gates of one net, and any NMOS gate
       of another net between them.
     - ``tests/chains.test.tcl``: across the C gate, across the S_N gate of emq_mux2_1,
       and two gates of different nets fail; the two S gates of emq_mux2_1 pass.
   * - 23
     - A pin pad on li tracks 0 and 1 leaves NPC 0.09 um from the cell edge. Abutted to
       its mirror or to the kit's inv_1, the kit's deck reports npc.2.
     - serious
     - The frame draws NPC across the whole cell in the pad row (MASKHINTS_NPC, 0.10 um
       around the pad cuts), as the kit draws it, and ``emq::pad`` refuses a pad within
       half of poly.2 of a cell edge.
     - ``tests/bands.test.sh``: NPC spans the template inverter, and a band 0.005 um
       short fails alone. The reviewer's case with its pad 0.12 um from the edge, rebuilt
       with the fixed template: no error against its mirror and inv_1 in the kit's deck.
       Sign-off abutment on every cell.
   * - 24
     - Diffusion 0.15 um from the cell edge meets kit diffusion, 0.135 um from its edge,
       at 0.285 um, under the adopted diff/tap.3 of 0.30. Beside the kit's tap cell the
       implant enclosure is 0.150 um, under the adopted 0.155.
     - minor
     - Diffusion keeps 0.165 um from the edge (diff/tap.3 less the kit's 0.135).
     - ``tests/chains.test.tcl`` (first contact 0.505 um from the edge) and
       ``tests/frame.test.tcl``; the reviewer's seam scan on the rebuilt cells shows no
       diffusion or implant spacing under the adopted values.
   * - 25
     - The met1 landings on PMOS contacts end 0.155 um from the VPWR rail, under the
       adopted met1.2 of 0.17, in all three cells.
     - minor
     - The mcons on a contact move towards the middle where the cut row is too close to
       the rail: PMOS contact met1 at y = 2.165. ``frame_derive`` budgets both rails.
     - ``tests/frame.test.tcl``; the reviewer's margin scan finds no met1 spacing under the
       adopted value in the rebuilt cells.
   * - 26
     - A schematic with an NMOS 0.84 um wide, 0.25 um long, an lvt model or m=2 was
       accepted and drawn at the template's one size.
     - minor
     - ``chains_check`` compares each device's model, W, L and m with what the template
       draws.
     - ``tests/chains.test.tcl``: each of the four is refused with the device named.
   * - 27
     - ``-at`` on both halves of a shared line kept the first value and dropped the other.
     - minor
     - ``emq::place`` stops when one line gets two positions.
     - ``tests/chains.test.tcl``, in both orders.
   * - 28
     - A pin pad beside another net's channel-level landing keeps one access point where
       the plan's rule counted two: the via ends 0.13 um below the landing.
     - minor
     - The rule now counts met1 at pad and channel level within 0.14 um of the via. The
       lasting check is the QA pin-access check.
     - The QA pin-access check, which finds two access points or more on every signal
       pin of every cell (``reports/qa_summary.txt``).

The reviewer also found kit li 0.18 um from our VPWR rail li across the edge of
sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 and five other lpflow cells, under
the adopted li.3 of 0.20 and above the kit's 0.17. Our rail li is drawn as the kit's own
cells draw theirs, so it is left as it is.

Review of the compound cells
----------------------------

Drawing emq_cmp42_1 two rows high, from tiles joined on met2 and met3 by a router in the
top cell, went to one reviewer with the requirements and the changed part of the row
template document. No layout of the cell was given. The reviewer wrote a stand-in LEF of
the same size, rails, pins and obstructions, and placed it with OpenROAD on the sky130hd
platform (taps, detailed placement and the platform's power grid), and checked the band
and rule arithmetic in Magic. Cases that held: the sites and area add up, rows pair as
the document says, pins stay on the met1 tracks when mirrored, the new rule rows match
the tech file, and sign-off puts a two-row cell between taps at the same x in both rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 29
     - The platform's ``tapcell -distance 14`` staggers taps from row to row, so two rows
       are free at once for at most 29 sites. Detailed placement fails (DPL-0036) on one
       44-site emq_cmp42_1 in a nearly empty core.
     - blocker for the block
     - The block places the kit's tap at the same x in every row, 27.6 um apart. With
       that, the reviewer placed six instances, the worst distance to a tap 13.57 um.
     - The column block: detailed placement of two emq_cmp42_1 and 20 emq_dfbbp_1
       between taps at the same x, and sign-off routed (DRC and LVS).
   * - 30
     - With ``SYMMETRY X Y`` the placer put six instances on row pairs that run VPWR,
       VGND, VPWR, and ``check_placement`` reported nothing.
     - serious
     - The compound cell's LEF gives ``SYMMETRY Y`` alone.
     - The committed LEF, held to the build by sign-off rebuilt. In a block, sign-off
       routed's LVS sees a cell on the wrong pair, whose middle rail would join VPWR
       to VGND.
   * - 31
     - pdngen drops via stacks from the met4 straps onto the rails under the cell: one
       covered x 11.655 to 13.185, y 2.535 to 2.905 of the cell, where its met2 crosses
       between the rows.
     - serious
     - The fix first planned, obstructing met2 and met3 over each emq_cmp42_1 while
       pdngen runs, covers nothing in ORFS, which builds the grid before placement.
       In the column block the stacks at x = 43.01 um then shorted h1 and h3 of both
       instances to VSS. The block takes via1 to via3 and their pads out of each
       emq_cmp42_1 before global routing instead.
     - Sign-off routed (DRC and LVS) on the column block, and ORFS's connectivity
       check of both supply nets.
   * - 32
     - The document gave as the reason for keeping tiles as subcells that Magic takes one
       box per MASKHINTS property. A property of two boxes gave two nsdm boxes in the
       reviewer's GDS.
     - minor
     - The reason now given is the one that stands: each tile is a row cell of the
       template, with its own bands.
     - This document.
   * - 33
     - The retry limit of the router was 12, the count that the cell used, so any change
       that cost one more retry would stop the build.
     - minor
     - The limit is 20, and the build prints the count it used.
     - The layout log of ``make check``.

Review of the flip-flop
-----------------------

The flip-flop's circuit, layout decisions, characterisation method and timing checks went
to one reviewer with the requirements and the changed plan (the schematic, the functional
model, the flip-flop's parts of the row template and characterisation documents, and the
specify block). The reviewer ran ngspice on the schematic at tt and ss, without
parasitics, and Icarus Verilog on the model, and read nothing of the repository or of
sign-off. Cases that held: a 48-event sequence of captures, set and reset in both clock
phases, both low and each released first agreed between circuit and model; the one
inverter delay between CLK_N and CLK_P moved S_N by 0.05 V at most at five corners and
three clock transitions; charge sharing from MKP lifted M by 0.16 V at most; every bracket
end fails or works as meant, and 8 halvings always reach the resolution; a zero-width
pulse with a 1.5 ns transition never sets, resets or clocks the cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 34
     - Q was an inverter on Q_N, so CLK to Q depended on Q_N's load, which a Liberty
       table of Q cannot hold: at tt with Q at 5.9 fF, 328, 381, 501 and 802 ps for Q_N
       at 0.5, 5.9, 20 and 60 fF.
     - serious
     - Q is inverted from the slave's storage node S_N and Q_N from its NAND output S.
       With SET_B and RESET_B both low both outputs are now low; Liberty (clear_preset_var1
       and var2 L), model and schematic say so together.
     - An ngspice run on the extracted cell at tt: CLK to Q 400.8 and 470.2 ps (fall,
       rise) with Q_N at 0.5 fF, 400.7 and 470.1 ps at 60 fF. Sign-off logic and arcs;
       ``tests/dfbbp_verilog.test.tcl`` (both low in four states).
   * - 35
     - The last bracket of a search, 3.31 ps at tt and 4.87 ps at ss, is wider than 30%
       of an entry under about 11 ps, so sign-off's run 30% short can pass: RESET_B
       recovery at tt is -5.4 ps, and at 70% of it the cell works with 0.85% push-out.
     - serious
     - A search halves its bracket again, at most 8 more times, until it is within a
       tenth of the value or 0.5 ps, and the reader stops otherwise.
     - ``tests/seq_char.test.tcl``: a bracket of 0.601 ps about -5.4 ps stops, 0.5 ps
       reads, 0.501 ps about 0.2 ps stops, a ninth extra step stops. Sign-off arcs.
   * - 36
     - With both SET_B and RESET_B low, releasing one moves an output, and neither the
       Liberty nor the specify block times that edge.
     - minor
     - None: no Liberty timing type describes it, and the kit's dfbbp_1 has none either.
       The characterisation document says so.
     - This document and the characterisation document.
   * - 37
     - The plan wrote the data check as one ``$setuphold`` on ``posedge|negedge D``, which
       Icarus refuses and which could hold only one pair of limits.
     - minor
     - The plan's wording only: the writer gives one ``$setuphold`` for each D edge, each
       with its own entries.
     - ``tests/specify_sequential.test.tcl``.
   * - 38
     - The met2 table gave CLK_P four lines; by the sharing it has three.
     - minor
     - The table says three, and the layout has three CLK_P vias, one on each line's pad.
     - The row template document.

The reviewer left the layout's geometry unchecked, having no coordinates. The column block
routes to D, RESET_B and SET_B of 20 instances under the met2 obstructions, with DRC and
LVS clean once the LEF carries the cell's cuts (``doc/block.rst``).

Review of the column block
--------------------------

The block document and the two changed paragraphs of the row template document went to
one reviewer with the requirements. No layout, LEF or RTL of ours was given, so the
reviewer ran stand-ins: an ORFS run of kit cells on the block's die and core with taps
60 sites apart, the block's power grid with via stacks taken out under two-row outlines,
a made-up three-site cell for pin access, Magic's full DRC on kit cells beside a tap, and
a behavioural column with the testbench's scheme. Findings 39 to 47, 49 and 50 were shown
by a run, the rest by reasoning.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 39
     - In the block's core each net has two met4 straps, and every place between two
       taps that fits emq_cmp42_1 lies under a VSS strap. With the stacks taken out
       under two instances side by side on one row pair, ``check_power_grid`` found that
       pair's VGND rails cut off (PSM-0069).
     - blocker
     - The hook runs ``check_power_grid`` on both nets after taking the stacks out and
       stops the flow. The column's two instances sit on separate row pairs.
     - ``tests/block_flow.test.sh``: that case fails with PSM-0069, one instance passes
       with nothing left inside it.
   * - 40
     - Magic's sky130A extraction joins p-taps to the substrate node, so a VGND rail
       with no stack could still reach VSS through the taps and pass LVS.
     - serious
     - The power-grid check of finding 39 is part of ``make block``, ahead of routing,
       and ORFS checks both nets again in its final report.
     - ``tests/block_flow.test.sh``. Whether sign-off LVS alone would see such a rail was
       not tried.
   * - 41
     - The global route step runs repairs and ``detailed_placement`` after its first
       hook, and a dont_touch instance shifted off its site was moved back, so a cell
       could move onto a stack that was kept.
     - serious
     - The hook makes every emq_cmp42_1 FIRM before taking stacks out.
     - ``tests/block_flow.test.sh`` (the instance is FIRM after the hook).
   * - 42
     - With a cut on a pin's own net written as an obstruction, a three-site cell whose
       only mcon site held the cell's own cut had no access point (DRT-0073). With the
       cut in the pin's PORT it had six and routed clean.
     - serious
     - ``template/lef_cuts.py`` puts a cut that meets a pin's metal into that pin's PORT
       and only the others into the OBS.
     - ``tests/lef_cuts.test.sh`` (a cut on a pin's li goes into its PORT, a cut on two
       pins' metal stops), and the routed block in sign-off.
   * - 43
     - Magic's full DRC flags LU.2 and LU.3 on an inverter 31 sites from a tap. The
       document did not say that a row ending more than 30 sites after its last tap
       gets one more.
     - serious (latent)
     - The tap script already adds that tap; the document now says so.
     - ``tests/block_flow.test.sh``: rows of 142 and 150 sites get none, 152 get one at
       site 151. Sign-off routed runs Magic's DRC on the block beside KLayout's.
   * - 44
     - A testbench that compares only from two edges after the first reset passes with
       SET_B and RESET_B swapped, or with one register never reset.
     - serious
     - Outputs are checked low during reset and compared from the first edge after
       release, and a second reset is asserted between edges from all ones.
     - ``tests/block_faults.test.sh`` with ``column_reset_open``. A SET_B and RESET_B swap
       on every register failed too in a one-off run (5 mismatches, 2 at reset).
   * - 45
     - Comparing with ``!=`` hid an open D (0 of 8,192 mismatches, against 8,192 with
       ``!==``).
     - serious
     - The testbench compares with ``!==``.
     - The block document.
   * - 46
     - Without ``-gspecify`` Icarus ignores specify delays, and the kit's functional
       models have none, so the clock tree has no skew in simulation.
     - minor
     - ``-gspecify`` is passed; the block document calls the simulation a check of
       function.
     - The Makefile and the block document.
   * - 47
     - Recovery and removal of RESET_B are in a separate path group that a table of
       setup and hold does not show, and an untimed reset would pass unseen.
     - serious
     - ``block/timing.tcl`` prints the worst recovery and removal and stops when
       ``check_setup`` finds an untimed endpoint.
     - ``tests/block_timing.test.sh`` (outputs with no output delay fail).
   * - 48
     - One extraction serves both corners, there is no fast corner for hold, and the
       input delay has no minimum.
     - minor
     - None yet; the block document states these limits.
     - The block document.
   * - 49
     - A kit register path through emq_xnx2_1 with 20.3 fF on X lost captures at
       OpenSTA's period, since pass-gate inputs are characterised without the load
       behind an open gate.
     - serious
     - X declares ``max_capacitance`` 5.9 fF.
     - Spec rows xnx2_register_path and xnx2b_register_path.
   * - 50
     - The list of drivers without parasitics added up to 19, not 21: 16 Q_N are open,
       not 14.
     - minor
     - Corrected.
     - The block document.
   * - 51
     - The flip-flops are open to the resizer for the whole CTS step. Nothing can
       replace them today, but emq_dfbbp_2 could once it exists.
     - minor
     - Every cell of ours is on the block's don't-use list, so emq_dfbbp_2 will be too
       when it joins the library's cell list.
     - ``block/config.mk``.
   * - 52
     - The block uses the five central cells and the committed tt Liberty, beside
       characterisation.
     - minor
     - The issue asks for the five; the block with every cell is on the pending list.
       Sign-off rebuilt holds the committed Liberty within 1% of the fresh one.
     - ``req:block:core``.
   * - 53
     - The results table still held placeholders in the reviewer's copy.
     - minor
     - Filled from ``make block`` at the commit named in the document.
     - The block document.
   * - 54
     - With every port registered, a column's ``cin`` arrives a clock after its own
       ``pp`` in a multiplier built from columns.
     - minor
     - The document calls the column a test vehicle for the cells.
     - The block document.

Review of the QA kit, part one
------------------------------

The runner and its grid, pin-access and LEF checks went to one reviewer with the
requirements, the plan's QA kit section and ``doc/qa_kit.rst``. The reviewer ran the kit
on our cells and the kit's, painted cells in Magic, and wrote GDS record by record.
Access points counted from the coordinates agreed with the kit on ten pins of xnor2_1,
mux2_1, inv_1, diode_2, tap_1, emq_mux2_1 and emq_dfbbp_1, and so did every case in the document, the two faults, and
the reading of every limit from the kit's files. emq_cmp42_1 was being rebuilt and was
left out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 55
     - A text outside its pin box is no port in Magic, and the kit took its pins from
       Magic's ports alone, so RESET_B of the kit's dfbbp_1 had no grid or
       pin-access item, and a painted cell with its label outside its box passed.
     - serious
     - A cell's pins are its ports, its texts on layers that have pin shapes, and its
       LEF macro's pins. Pin access seeds from every label of the pin, port or not,
       and the grid item fails a label outside every pin shape.
     - ``tests/qa_run.test.sh``, qa_case_label_outside (``tests/cases/qa_records.tcl``);
       RESET_B of dfbbp_1 in doc/kit_review.md.
   * - 56
     - Supply pins were told by their shapes. 35 LEF supply pins of the kit (KAPWR of
       16 lpflow cells, VNB and VPB of tap_1, tap_2, tapvgnd_1 and tapvgnd2_1) were
       judged as signal pins, and a signal strap crossing the middle row edge of a
       double-height cell was taken for a rail and dropped.
     - serious
     - The use comes from the LEF macro. Pin access needs ``--lef``, and a cell with no
       macro fails it.
     - ``tests/qa_run.test.sh``, qa_case_double_strap and the missing LEF;
       ``tests/qa_units.test.tcl``. The four tap cells and the lpflow decaps are N/A
       in doc/kit_review.md.
   * - 57
     - A pin shape drawn as a GDS path 0.175 um wide on a grid centre line has its edges
       off the grid, and passed.
     - minor
     - A path's points are taken with its half width either side.
     - ``tests/qa_run.test.sh``, qa_case_path_pin.
   * - 58
     - A NODE element stopped the GDS reader, and with it the run of every cell in
       that GDS.
     - minor
     - The reader knows NODE, and an element that ends before it begins is garbled.
     - ``tests/qa_run.test.sh``, qa_case_node.
   * - 59
     - ``--only ""`` judged nothing and exited 0.
     - minor
     - An empty check list stops the run.
     - ``tests/qa_run.test.sh``.

The reviewer also noted that nothing in this part judges how far a wide cell's
diffusion lies from a tap. That is the wells check's, still on the pending list as
``req:qa:wells``.
