# column, before the clock tree: CTS reconnects every register's CLK, so lift dont_touch
# on our flip-flops; the kit's flip-flops are don't-use, so none can replace them
source $::env(EMQ_ROOT)/block/flow/emq.tcl
emq_dont_touch 0 emq_df*
