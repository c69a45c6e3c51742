The column block
================

The block is one column of the partial-product reduction tree of an 8 by 8 multiplier,
built with the five central cells and placed and routed by ORFS on the sky130hd platform.
Its eight partial-product bits and the carries from the column on its right go into two
4:2 compressors. Compressor a is emq_cmp42_1 on ``pp[3:0]``, and compressor b is
assembled from emq_xnx2_1, emq_xnx2b_1 and emq_mux2_1 on ``pp[7:4]``. Their sums meet the
two carries C from the right column's a and b in compressor c, another emq_cmp42_1. Each
compressor takes its CIN from the COUT of the same compressor in the right column and
hands its own COUT to the left, so ``cin`` and ``cout`` run along the row of columns. Every
compressor obeys X1 + X2 + X3 + X4 + CIN = S + 2 (C + COUT), and the column as a whole

    ones(pp) + ones(cin) + ones(carry_in) = sum + 2 (carry + ones(carry_out) + ones(cout))

All 13 inputs and 7 outputs are registered by emq_dfbbp_1 with SET_B tied high, and
``rst_n`` drives every RESET_B. The RTL is ``block/rtl/column.v``, and it instantiates
every one of our cells by name.

=============  =========  =====  =======================================================
port           direction  width  meaning
=============  =========  =====  =======================================================
clk            in         1      clock, rising edge
rst_n          in         1      asynchronous reset of every register, active low
pp             in         8      partial-product bits of this column
cin            in         3      COUT of compressors a, b and c of the column on the right
carry_in       in         2      C of compressors a and b of the column on the right
cout           out        3      COUT of compressors a, b and c, to the column on the left
carry_out      out        2      C of compressors a and b, to the column on the left
sum            out        1      S of compressor c, to the final adder
carry          out        1      C of compressor c, to the final adder at the next weight
=============  =========  =====  =======================================================

Outputs follow their inputs by two rising edges of ``clk``.

The assembled compressor
------------------------

The two XOR cells give X1 ^ X2 and X3 ^ X4 with their complements. emq_mux2_1 inverts,
so a multiplexer selecting between a signal's two polarities gives an XOR, and one fed
with complements gives a true output. The input registers' Q_N supplies the complements,
and no glue logic is needed.

============  ===========  =============================================  ========================
instance      cell         connection                                     output
============  ===========  =============================================  ========================
b_xor12       emq_xnx2_1   A = X1, B = X2                                 X_N = !(X1 ^ X2)
b_xor34       emq_xnx2b_1  A = X3, B = X4                                 X = X3 ^ X4, and X_N
b_parity_mux  emq_mux2_1   S = !(X1 ^ X2), A0 = X3 ^ X4, A1 = !(X3 ^ X4)  parity of X1 to X4
b_sum_xor     emq_xnx2_1   A = parity, B = !CIN                           X_N = S
b_carry_mux   emq_mux2_1   S = parity, A0 = !X4, A1 = !CIN                C = parity ? CIN : X4
b_cout_mux    emq_mux2_1   S = !(X1 ^ X2), A0 = !X3, A1 = !X1             COUT = X1 ^ X2 ? X3 : X1
============  ===========  =============================================  ========================

X of b_xor34 comes straight from pass gates and drives a data input of b_parity_mux. X of
emq_xnx2_1 may carry only 5.9 fF (the characterisation document, Pass-gate outputs), less
than a multiplexer's select and its wire, so both multiplexers take b_xor12's X_N and
swap their data, and its X is left open. S is taken from the X_N inverter of b_sum_xor,
so the flip-flop's D sees a driven output.

Flow
----

``make block`` runs ORFS from ``$FLOW_HOME`` with ``block/config.mk`` and writes only
under ``build/block/``. Yosys synthesises the RTL and maps only the glue logic, which in
this column is the tie cell on SET_B. OpenROAD then floorplans, places, builds the clock
tree and routes with a 10 ns clock (``block/constraint.sdc``, 2 ns of input and output
delay) and ``OR_SEED = 1``. Our LEF and GDS are the ones just built, and our Liberty is the
committed tt file. The settings that differ from the platform's, and why:

=========================  =============================================================
setting                    reason
=========================  =============================================================
DONT_USE_CELLS             our five cells, so that synthesis maps no glue onto them, and
                           the kit's flip-flops and latches, so that every register is ours
TAPCELL_TCL                ``block/flow/tapcell.tcl`` places the kit's tap at the same x
                           in every row, 60 sites (27.6 um) apart from the row's start,
                           and one more at the row's end where over 30 sites follow the
                           last. The platform staggers taps from row to row, which
                           leaves too little room for emq_cmp42_1, two rows high.
PRE_FLOORPLAN_TCL          dont_touch on our instances, so no resizing or buffer
                           removal happens inside them
PRE_PDN_TCL, POST_PDN_TCL  dont_touch lifted while pdngen runs, because its global
                           connect skips dont_touch instances and would leave their
                           supplies open
PRE_CTS_TCL, POST_CTS_TCL  dont_touch lifted on our flip-flops while CTS runs, because
                           CTS reconnects every CLK pin and stops on a dont_touch
                           instance. The kit's flip-flops are don't-use, so nothing can
                           replace ours.
PRE_GLOBAL_ROUTE_TCL       ``block/flow/pre_route.tcl`` fixes every emq_cmp42_1 in place
                           (FIRM), takes the power grid's via1 to via3 and their met2
                           and met3 pads out of it, and checks that both supply nets
                           are still in one piece
CORE_MARGIN = 2            at 1 um the pin placer put a met3 pin 0.025 um from the power
                           grid's via stack at the core edge (met3.2)
CORE_UTILIZATION = 35      with PLACE_DENSITY 0.55
=========================  =============================================================

Two problems showed up only in the routed block, and both are fixed at their source.

The power grid is built at the floorplan, before any cell is placed, with a via stack
from each met4 strap down to every met1 rail it crosses. emq_cmp42_1 routes on met2 and
met3 inside the cell, and a 20.24 um cell always lies under one of the straps, which are
13.57 um apart. In the first routed run the stacks at x = 43.01 um shorted the internal nets h1
and h3 of both emq_cmp42_1 to VSS (sign-off lvs) and broke met3.2 beside them. Obstructing
met2 and met3 over the cells while pdngen runs does nothing here, since the cells have no
place yet. So the stacks come out just before global routing. The global route step still
legalises placement after its repairs, so each emq_cmp42_1 is made FIRM first. The met4
strap still crosses the cell, and a rail keeps its stacks on the other straps of its net,
27.14 um apart. That fails where cells sit under every strap of a rail's net: in this
core each net has two straps, and every place between two taps that fits emq_cmp42_1 lies
under a VSS strap, so two of them side by side on one row pair cut that pair's VGND rails
off. ``check_power_grid`` runs on both nets at the end of the hook and stops the flow
there, and ``tests/block_flow.test.sh`` holds a case of exactly that. In the column the
two instances sit on separate row pairs, and PSM finds both nets in one piece after the
hook and again in the final report.

The detailed router dropped its own via1 onto the SET_B pin of six flip-flops, on the
pin's met1 where the cell already has its two via1 cuts, and the merged cuts broke via.1a
and via.2. Magic 8.3.629 writes no cut layers into a LEF, so the router could not see them.
``template/lef_cuts.py`` now adds every mcon, via1 and via2 cut of a cell's GDS that lies
inside its outline to its LEF, into the PORT of the pin whose metal it meets or else
into the OBS, and the committed LEFs carry them.

Results
-------

All figures are from ``make block block-test block-timing`` at commit 4509d13, on 8 cores
with nothing else running.

===========================  ===========================================
item                         value
===========================  ===========================================
die                          69.715 by 69.715 um
core                         4,086 um2, from (2.30, 2.72)
cell area                    1,647 um2 (40% of the core), taps included
emq_dfbbp_1                  20
emq_cmp42_1                  2
emq_mux2_1                   3
emq_xnx2_1                   2
emq_xnx2b_1                  1
kit cells with a function    3 clkbuf_8 (clock tree), 1 clkinvlp_4 (clock
                             tree load), 1 conb_1 (SET_B tie)
kit taps and fill            69 tapvpwrvgnd_1, 330 fill
flow wall time               84 s, synthesis to final GDS (101
                             core-seconds with the tests and timing)
===========================  ===========================================

OpenSTA (``block/timing.tcl``) reads the final netlist, the kit's Liberty and ours at the
same corner, and the parasitics that OpenRCX extracted from the final layout with the
platform's rules. Both corners use that one extraction. The clock is propagated.

======  =================  ====================  ================  ===================
corner  worst setup slack  setup path            worst hold slack  hold path
======  =================  ====================  ================  ===================
tt      6.611 ns           pp4_reg to sum_reg    0.457 ns          cin2_reg to sum_reg
ss      4.229 ns           pp4_reg to sum_reg    0.767 ns          cin2_reg to sum_reg
======  =================  ====================  ================  ===================

The longest path at ss runs from pp4_reg through b_xor12/X_N, b_parity_mux, b_sum_xor
and the S output of c_cmp42 to sum_reg. The slowest step is c_cmp42's X2 to S, 2.06 ns,
driven by the 0.93 ns ramp that b_sum_xor's X_N inverter makes on c_cmp42's pass-gate input
(23 fF). The worst path through the one pass-gate output in use, b_xor34/X, makes its
0.29 ns falling edge on 8 fF, with a slack of 4.68 ns at ss. That output is
characterised from an ideal ramp on the input, where here it is driven by a flip-flop's Q,
and the input capacitance of a pass-gate input is the largest seen at the smallest load,
so the load behind an open pass gate is not in it. The register path bench of the
characterisation document holds emq_xnx2b_1 at its full limit, and with over 4.2 ns of
slack at ss the block has further room. The reset meets recovery with 8.25 ns (tt) and
removal with 1.15 ns (ss) at least.
``check_setup`` finds no untimed endpoint and no unclocked register, and the script
fails if it does. The 21 drivers that the report lists without parasitics are the
outputs left open: 16 Q_N, cin1_reg's Q, b_xor12/X, b_sum_xor/X, the tie's LO and the
clock tree's dummy load.

The timing has limits that a signed-off block would not. One extraction with the
platform's nominal rules serves both corners, there is no fast corner for hold, and the
input delay has no separate minimum. The specification names tt and ss only.

Function
--------

``block/tb/column_tb.v`` applies every pattern of the 13 inputs (8,192 vectors, all-zero
and all-one among them) after a reset, one per clock, then asserts the reset again
between two edges with every register at one, and releases it. At every falling edge
from the first reset on it compares the outputs with ``!==`` against
``block/tb/column_model.v``, a behavioural model that computes each compressor from its
equations, so an X or a register that keeps its value through a reset is a mismatch. It
also holds the model's outputs to the column's arithmetic. ``make block-test`` runs it
with Icarus Verilog on the netlist that Yosys writes (``1_2_yosys.v``) and on the final
one (``6_final.v``), with our models and their specify delays (``-gspecify``) and the
kit's functional models, which have none. It is a check of function, and the clock tree
has no delay in it. Both netlists pass.

``tests/block_faults.test.sh`` applies each planted patch of the column to a copy of the
RTL. ``column_swap`` swaps X3 and X4 of compressor a, and the testbench reports 2,048
mismatches. The arithmetic check alone misses that swap, since the compressor still
counts correctly, and only the model, which knows which input feeds which equation, sees
it. ``column_reset_open`` ties RESET_B of pp0_reg high, and the first compare after the
second reset fails.

The column is a test vehicle for the cells. In a multiplier built from such columns, a
column's ``cin`` would come from its neighbour's registers one clock after its own
``pp``, and the testbench, which takes each column on its own, says nothing about that.

Sign-off
--------

``[routed]`` in ``signoff/emq.toml`` names ``6_final.odb`` and ``6_final.gds``. Sign-off's
routed check finds every row cell in the block as it is now drawn, and the GDS passes the
kit's DRC and LVS against the database's netlist. It does not check the block's timing,
antennas or density, so the slack above is ours, the detailed router's antenna check
reports no violation, and density is not looked at.

The block runs in ``make check`` as soon as the layouts are built, beside the
characterisation decks, and before the whole sign-off.
