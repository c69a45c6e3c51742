// timing case for block/timing.tcl: two inputs through the pass-gate XOR of emq_xnx2_1 and
// of emq_xnx2b_1 to two outputs, with the instance names of the column's compressor b
module column (a, b, c, d, x, y);
  input a, b, c, d;
  output x, y;
  emq_xnx2_1 b_xor12 (.A(a), .B(b), .X(x), .X_N());
  emq_xnx2b_1 b_xor34 (.A(c), .B(d), .X(y), .X_N());
endmodule
