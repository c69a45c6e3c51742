// emq_cmp42_1: S, C and COUT of the 4:2 compressor, by the paper's equations
`timescale 1ns / 1ps
module emq_cmp42_1 (
    input  X1,
    input  X2,
    input  X3,
    input  X4,
    input  CIN,
    output S,
    output C,
    output COUT
);
  wire parity = X1 ^ X2 ^ X3 ^ X4;
  assign S = parity ^ CIN;
  assign C = parity ? CIN : X4;
  assign COUT = (X1 ^ X2) ? X3 : X1;
endmodule
