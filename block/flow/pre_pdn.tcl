# column, before the power grid: pdngen's global connect skips dont_touch instances, so
# lift it on our cells until the grid is built
source $::env(EMQ_ROOT)/block/flow/emq.tcl
emq_dont_touch 0
