// flow case: two emq_cmp42_1, placed by tests/cases/block_flow_case.tcl
module block_flow_case ();
  emq_cmp42_1 first ();
  emq_cmp42_1 second ();
endmodule
