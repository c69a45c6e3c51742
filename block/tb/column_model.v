// column_model: behavioural model of block/rtl/column.v for its testbench. Each 4:2
// compressor gives S = X1 ^ X2 ^ X3 ^ X4 ^ CIN, C = parity ? CIN : X4 and
// COUT = (X1 ^ X2) ? X3 : X1, the equations of the compressor papers; inputs and outputs
// are registered, and rst_n clears every register.
`timescale 1ns / 1ps
module column_model (
    input            clk,
    input            rst_n,
    input      [7:0] pp,
    input      [2:0] cin,
    input      [1:0] carry_in,
    output reg [2:0] cout,
    output reg [1:0] carry_out,
    output reg       sum,
    output reg       carry
);
  // {S, C, COUT} of one 4:2 compressor
  function [2:0] compress(input x1, input x2, input x3, input x4, input carry_into);
    reg parity;
    begin
      parity = x1 ^ x2 ^ x3 ^ x4;
      compress = {parity ^ carry_into, parity ? carry_into : x4, (x1 ^ x2) ? x3 : x1};
    end
  endfunction

  reg [7:0] pp_q;
  reg [2:0] cin_q;
  reg [1:0] carry_in_q;
  wire [2:0] a = compress(pp_q[0], pp_q[1], pp_q[2], pp_q[3], cin_q[0]);
  wire [2:0] b = compress(pp_q[4], pp_q[5], pp_q[6], pp_q[7], cin_q[1]);
  wire [2:0] c = compress(a[2], b[2], carry_in_q[0], carry_in_q[1], cin_q[2]);

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {pp_q, cin_q, carry_in_q} <= 0;
      {cout, carry_out, sum, carry} <= 0;
    end else begin
      {pp_q, cin_q, carry_in_q} <= {pp, cin, carry_in};
      cout <= {c[0], b[0], a[0]};
      carry_out <= {b[1], a[1]};
      sum <= c[2];
      carry <= c[1];
    end
endmodule
