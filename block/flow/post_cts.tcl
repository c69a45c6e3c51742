# column, after the clock tree and its timing repair: our flip-flops are dont_touch again
source $::env(EMQ_ROOT)/block/flow/emq.tcl
emq_dont_touch 1 emq_df*
