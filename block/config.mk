# column: ORFS on the sky130hd platform; `make block` sets EMQ_ROOT and WORK_HOME
export DESIGN_NAME = column
export DESIGN_NICKNAME = column
export PLATFORM = sky130hd

export VERILOG_FILES = $(EMQ_ROOT)/block/rtl/column.v
export SDC_FILE = $(EMQ_ROOT)/block/constraint.sdc

# our cells as drawn now: LEF and GDS from the layout build, Liberty as committed
# (sign-off's rebuilt check holds it to the characteriser within 1%)
EMQ_CELLS = emq_xnx2_1 emq_xnx2b_1 emq_mux2_1 emq_cmp42_1 emq_dfbbp_1
export ADDITIONAL_LEFS = $(foreach cell,$(EMQ_CELLS),$(EMQ_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(EMQ_CELLS),$(EMQ_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(EMQ_ROOT)/lib/emq_tt_025C_1v80.lib

# synthesis maps glue logic only: our cells are instantiated by name, and the kit's
# flip-flops and latches are kept out so that every register is ours
export DONT_USE_CELLS += $(EMQ_CELLS) \
    sky130_fd_sc_hd__df* sky130_fd_sc_hd__edf* sky130_fd_sc_hd__sdf* \
    sky130_fd_sc_hd__sedf* sky130_fd_sc_hd__dlx* sky130_fd_sc_hd__dlr*

# floorplan: the pin placer keeps a met3 pin off the power grid's via stacks at the
# core edge only with 2 um of margin (met3.2)
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# taps at the same x in every row, so that emq_cmp42_1, two rows high, fits between them
export TAPCELL_TCL = $(EMQ_ROOT)/block/flow/tapcell.tcl

# our instances are dont_touch from the floorplan on, except while pdngen connects
# their supplies and, for the flip-flops, while CTS connects their clock
export PRE_FLOORPLAN_TCL = $(EMQ_ROOT)/block/flow/dont_touch.tcl
export PRE_PDN_TCL = $(EMQ_ROOT)/block/flow/pre_pdn.tcl
export POST_PDN_TCL = $(EMQ_ROOT)/block/flow/dont_touch.tcl
export PRE_CTS_TCL = $(EMQ_ROOT)/block/flow/pre_cts.tcl
export POST_CTS_TCL = $(EMQ_ROOT)/block/flow/post_cts.tcl

# the power grid's via stacks under the met4 straps come out of each emq_cmp42_1, whose
# own routing runs on met2 and met3, once the cells are in their final places
export PRE_GLOBAL_ROUTE_TCL = $(EMQ_ROOT)/block/flow/pre_route.tcl

export OR_SEED = 1
