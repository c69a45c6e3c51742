// test_and: Y = A & B
`timescale 1ns / 1ps
module test_and (
    input  A,
    input  B,
    output Y
);
  assign Y = A & B;
endmodule
