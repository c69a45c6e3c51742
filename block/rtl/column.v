// column: one column of the partial-product reduction tree of an 8 by 8 multiplier. Its
// eight partial-product bits and the carries from the column on the right go through
// two 4:2 compressors (a, emq_cmp42_1, and b, assembled from emq_xnx2_1, emq_xnx2b_1 and
// emq_mux2_1), whose sums meet the right column's carries in a third (c, emq_cmp42_1).
// Inputs and outputs are registered by emq_dfbbp_1, and rst_n clears every register.
`timescale 1ns / 1ps
module column (
    input        clk,
    input        rst_n,
    input  [7:0] pp,         // partial-product bits of this column
    input  [2:0] cin,        // COUT of compressors a, b and c of the column on the right
    input  [1:0] carry_in,   // C of compressors a and b of the column on the right
    output [2:0] cout,       // COUT of compressors a, b and c, to the column on the left
    output [1:0] carry_out,  // C of compressors a and b, to the column on the left
    output       sum,        // S of compressor c, to the final adder
    output       carry       // C of compressor c, to the final adder (the left column's weight)
);
  // input registers; Q_N gives compressor b the complements its multiplexers take
  wire [7:0] pp_q, pp_q_n;
  wire [2:0] cin_q, cin_q_n;
  wire [1:0] carry_in_q, carry_in_q_n;

  emq_dfbbp_1 pp0_reg (.CLK(clk), .D(pp[0]), .RESET_B(rst_n), .SET_B(1'b1), .Q(pp_q[0]), .Q_N(pp_q_n[0]));
  emq_dfbbp_1 pp1_reg (.CLK(clk), .D(pp[1]), .RESET_B(rst_n), .SET_B(1'b1), .Q(pp_q[1]), .Q_N(pp_q_n[1]));
  emq_dfbbp_1 pp2_reg (.CLK(clk), .D(pp[2]), .RESET_B(rst_n), .SET_B(1'b1), .Q(pp_q[2]), .Q_N(pp_q_n[2]));
  emq_dfbbp_1 pp3_reg (.CLK(clk), .D(pp[3]), .RESET_B(rst_n), .SET_B(1'b1), .Q(pp_q[3]), .Q_N(pp_q_n[3]));
  emq_dfbbp_1 pp4_reg (.CLK(clk), .D(pp[4]), .RESET_B(rst_n), .SET_B(1'b1), .Q(pp_q[4]), .Q_N(pp_q_n[4]));
  emq_dfbbp_1 pp5_reg (.CLK(clk), .D(pp[5]), .RESET_B(rst_n), .SET_B(1'b1), .Q(pp_q[5]), .Q_N(pp_q_n[5]));
  emq_dfbbp_1 pp6_reg (.CLK(clk), .D(pp[6]), .RESET_B(rst_n), .SET_B(1'b1), .Q(pp_q[6]), .Q_N(pp_q_n[6]));
  emq_dfbbp_1 pp7_reg (.CLK(clk), .D(pp[7]), .RESET_B(rst_n), .SET_B(1'b1), .Q(pp_q[7]), .Q_N(pp_q_n[7]));
  emq_dfbbp_1 cin0_reg (.CLK(clk), .D(cin[0]), .RESET_B(rst_n), .SET_B(1'b1), .Q(cin_q[0]), .Q_N(cin_q_n[0]));
  emq_dfbbp_1 cin1_reg (.CLK(clk), .D(cin[1]), .RESET_B(rst_n), .SET_B(1'b1), .Q(cin_q[1]), .Q_N(cin_q_n[1]));
  emq_dfbbp_1 cin2_reg (.CLK(clk), .D(cin[2]), .RESET_B(rst_n), .SET_B(1'b1), .Q(cin_q[2]), .Q_N(cin_q_n[2]));
  emq_dfbbp_1 carry_in0_reg (.CLK(clk), .D(carry_in[0]), .RESET_B(rst_n), .SET_B(1'b1), .Q(carry_in_q[0]), .Q_N(carry_in_q_n[0]));
  emq_dfbbp_1 carry_in1_reg (.CLK(clk), .D(carry_in[1]), .RESET_B(rst_n), .SET_B(1'b1), .Q(carry_in_q[1]), .Q_N(carry_in_q_n[1]));

  // compressor a
  wire a_sum, a_carry, a_cout;
  emq_cmp42_1 a_cmp42 (.X1(pp_q[0]), .X2(pp_q[1]), .X3(pp_q[2]), .X4(pp_q[3]), .CIN(cin_q[0]),
                       .S(a_sum), .C(a_carry), .COUT(a_cout));

  // compressor b: X1..X4 = pp[7:4], CIN = cin[1]
  //   parity = X1 ^ X2 ^ X3 ^ X4  (inverting multiplexer on the two pairs)
  //   S      = parity ^ CIN       (X_N of an XOR of parity and !CIN)
  //   C      = parity ? CIN : X4  (inverting multiplexer on the complements)
  //   COUT   = (X1 ^ X2) ? X3 : X1
  // X of emq_xnx2_1 may carry 5.9 fF, less than a select pin and its wire, so both
  // multiplexers take X_N and swap their data
  wire b_x12, b_x12_n, b_x34, b_x34_n, b_parity, b_sum_n, b_sum, b_carry, b_cout;
  emq_xnx2_1  b_xor12 (.A(pp_q[4]), .B(pp_q[5]), .X(b_x12), .X_N(b_x12_n));
  emq_xnx2b_1 b_xor34 (.A(pp_q[6]), .B(pp_q[7]), .X(b_x34), .X_N(b_x34_n));
  emq_mux2_1  b_parity_mux (.A0(b_x34), .A1(b_x34_n), .S(b_x12_n), .Y(b_parity));
  emq_xnx2_1  b_sum_xor (.A(b_parity), .B(cin_q_n[1]), .X(b_sum_n), .X_N(b_sum));
  emq_mux2_1  b_carry_mux (.A0(pp_q_n[7]), .A1(cin_q_n[1]), .S(b_parity), .Y(b_carry));
  emq_mux2_1  b_cout_mux (.A0(pp_q_n[6]), .A1(pp_q_n[4]), .S(b_x12_n), .Y(b_cout));

  // compressor c
  wire c_sum, c_carry, c_cout;
  emq_cmp42_1 c_cmp42 (.X1(a_sum), .X2(b_sum), .X3(carry_in_q[0]), .X4(carry_in_q[1]), .CIN(cin_q[2]),
                       .S(c_sum), .C(c_carry), .COUT(c_cout));

  // output registers
  emq_dfbbp_1 cout0_reg (.CLK(clk), .D(a_cout), .RESET_B(rst_n), .SET_B(1'b1), .Q(cout[0]), .Q_N());
  emq_dfbbp_1 cout1_reg (.CLK(clk), .D(b_cout), .RESET_B(rst_n), .SET_B(1'b1), .Q(cout[1]), .Q_N());
  emq_dfbbp_1 cout2_reg (.CLK(clk), .D(c_cout), .RESET_B(rst_n), .SET_B(1'b1), .Q(cout[2]), .Q_N());
  emq_dfbbp_1 carry_out0_reg (.CLK(clk), .D(a_carry), .RESET_B(rst_n), .SET_B(1'b1), .Q(carry_out[0]), .Q_N());
  emq_dfbbp_1 carry_out1_reg (.CLK(clk), .D(b_carry), .RESET_B(rst_n), .SET_B(1'b1), .Q(carry_out[1]), .Q_N());
  emq_dfbbp_1 sum_reg (.CLK(clk), .D(c_sum), .RESET_B(rst_n), .SET_B(1'b1), .Q(sum), .Q_N());
  emq_dfbbp_1 carry_reg (.CLK(clk), .D(c_carry), .RESET_B(rst_n), .SET_B(1'b1), .Q(carry), .Q_N());
endmodule
