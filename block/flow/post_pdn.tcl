# column, after the power grid: our instances are dont_touch again
source $::env(EMQ_ROOT)/block/flow/emq.tcl
emq_dont_touch 1
