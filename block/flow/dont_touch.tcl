# column, before the floorplan and again after the power grid: no resizing or buffer
# removal inside our instances
source $::env(EMQ_ROOT)/block/flow/emq.tcl
emq_dont_touch 1
