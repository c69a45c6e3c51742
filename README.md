# emq

emq is a small SKY130 standard-cell library for the partial-product reduction stage of a
multiplier, built from the 4:2 compressor modules of the paper titled Structured Approach
for Designing 4:2 Compressor, and a library QA kit in Tcl that runs inside Magic in batch
mode. The cells share the sky130_fd_sc_hd row (2.72 um on the 0.46 um unithd site), so
they abut the kit's cells and use its tap cell. Every layout is painted by Magic Tcl from
a source in `cells/NAME/NAME.tcl`, which gives its transistors as diffusion chains that
the template places from a relaxed rule table, with two cuts on every connection,
because the library is meant for yield.

## Cells

| cell | function | devices | sites | area (um2) |
|---|---|---|---|---|
| emq_xnx2_1 | X = A ^ B, X_N = !(A ^ B), Fig. 3(c) | 9 | 15 | 18.768 |
| emq_xnx2b_1 | as emq_xnx2_1, Fig. 3(b) | 10 | 17 | 21.270 |
| emq_mux2_1 | Y = !(S ? A1 : A0), Fig. 6 with an output inverter | 8 | 14 | 17.517 |
| emq_cmp42_1 | S, C and COUT of the 4:2 compressor, Fig. 2; two rows high | 46 | 44 | 110.106 |
| emq_dfbbp_1 | Q = D at the rising edge of CLK, Q_N = !Q, active-low SET_B and RESET_B; both low gives Q and Q_N low | 32 | 47 | 58.806 |

Areas are sign-off's CELL.area_um2 from `signoff run signoff/emq.toml`. Each cell has
Liberty at tt (1.80 V, 25 C) and ss (1.60 V, 100 C) in `lib/`, from our own ngspice runs
on its extracted netlist, and a Verilog model with specify delays in `cells/NAME/NAME.v`
(doc/characterisation.rst). The cells route in a block, one column of an 8 by 8
multiplier's reduction tree, placed and routed by ORFS (doc/block.rst).

The QA kit (`qa/`, doc/qa_kit.rst) runs inside Magic in batch mode on any GDS and judges
each row cell's grid, pin access and LEF against its GDS. Every emq cell passes it
(`reports/qa_summary.txt`), and doc/kit_review.md lists its findings on the kit's whole
hd library. Its wells, abutment and yield checks and the rest of the library are
listed, one row each, in `signoff/pending`.

## Use on a fresh machine

    make          # builds our cells (layout, GDS and LEF under build/) and runs the QA kit on them
    make check    # unit tests, the build, characterisation, the block, the QA kit and the whole sign-off; what CI runs

`make qa GDS=FILE LEF="FILES" CELLS="..." [CDL=FILE]` runs the QA kit on another group's
cells, `make qa-kit` on every cell of the kit's hd library (reporting findings, failing
only when a check cannot run), and `make kit-review` writes doc/kit_review.md from that run.
`make char` characterises the cells into `build/lib/`, and `make verilog` writes the
models into `build/verilog/`. `make block` places and routes the column block under
`build/block/`, `make block-test` runs its testbench on the synthesised and final
netlists, and `make block-timing` times it at tt and ss. `make views` copies the LEF,
Liberty, Verilog and QA summary just built to their committed places after a change. CI never runs it, and sign-off's rebuilt check
holds the committed copies equal to a fresh build.

## Tools

Sign-off is the `signoff` command installed on the machine, configured in
`signoff/emq.toml`. Only a run whose last line is SIGNOFF PASS is signed off. While parts
of the library are missing the run ends SIGNOFF OPEN, and every open item stands in
`signoff/pending` with its reason. `signoff/emq.limits.toml` is the specification's
locked part, kept equal to the lock with `rsync -rl --exclude pending ../shared/lock/ .`.

The build uses Magic with the kit's sky130A tech file, the QA kit Magic, tclsh with
tcllib's json and `signoff run --only lef`, the characteriser tclsh, ngspice
and `signoff extract`, and the tests tclsh, ngspice, Icarus Verilog and KLayout's Python
module (`$PYTHON_EXE`), which also adds the cuts to each LEF. Sign-off runs netgen,
ngspice, OpenSTA and KLayout itself, and our two bench commands, which run tclsh,
OpenSTA and ngspice. The block uses Yosys and OpenROAD in ORFS
(`$FLOW_HOME`) on the sky130hd platform, Icarus Verilog and OpenSTA. Every package that
the requirements name is installed here, so none has a stand-in.

## Layout

| folder | contents |
|---|---|
| template/ | rule table, frame, device chains and their placer, routing procedures, the paper's modules, the top-cell router of compound cells, pins, cell build, LEF cuts |
| cells/NAME/ | layout source, CDL schematic, functional Verilog, committed LEF and Verilog model |
| qa/ | QA kit: the runner in Magic, the GDS, LEF and kit-file readers, one file per check, the summary and the kit review |
| reports/ | committed QA summary of our cells |
| char/ | characteriser: decks, results reader, Liberty and specify writers |
| lib/ | committed Liberty, one file per corner |
| block/ | the column block: RTL, ORFS configuration and flow hooks, testbench, timing |
| signoff/ | emq.toml, the locked emq.limits.toml, and pending |
| benches/ | the specification's ngspice benches, and the commands that sign-off runs at each corner: register paths through the pass-gate cells, one Liberty entry against a fine-step run |
| tests/ | unit tests (`make test`), cases/ (test inputs we write), faults/ (planted patches) |
| doc/ | template.rst, characterisation.rst, block.rst, qa_kit.rst, kit_review.md, design_review.rst, study.md |
