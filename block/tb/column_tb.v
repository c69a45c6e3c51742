// column_tb: the column (RTL or a gate-level netlist) against column_model over every
// pattern of its 13 inputs (8,192 vectors, all-zero and all-one among them), then a
// reset asserted in mid-run from all ones. Outputs are compared with !== at every falling
// edge from the first reset on, so an X or a register that misses its reset shows. The
// model's outputs are also held to the column's arithmetic. The last line is
// "column_tb: PASS ..." or "column_tb: FAIL ...".
`timescale 1ns / 1ps
module column_tb;
  localparam integer PERIOD = 10;
  localparam integer VECTORS = 1 << 13;
  localparam [12:0] ALL_ONE = 13'h1fff;

  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg [7:0] pp = 8'd0;
  reg [2:0] cin = 3'd0;
  reg [1:0] carry_in = 2'd0;
  wire [2:0] cout, model_cout;
  wire [1:0] carry_out, model_carry_out;
  wire sum, carry, model_sum, model_carry;

  column dut (.clk(clk), .rst_n(rst_n), .pp(pp), .cin(cin), .carry_in(carry_in),
              .cout(cout), .carry_out(carry_out), .sum(sum), .carry(carry));
  column_model model (.clk(clk), .rst_n(rst_n), .pp(pp), .cin(cin), .carry_in(carry_in),
                      .cout(model_cout), .carry_out(model_carry_out), .sum(model_sum),
                      .carry(model_carry));

  always #(PERIOD / 2) clk = ~clk;

  // count of ones in a vector of the inputs
  function integer ones(input [12:0] bits);
    integer i;
    begin
      ones = 0;
      for (i = 0; i < 13; i = i + 1) ones = ones + bits[i];
    end
  endfunction

  integer vector, checked, mismatches, arithmetic, reset_faults;
  reg [12:0] applied [0:1];  // the vectors of the last two cycles, oldest first

  // the column against the model, now
  task compare(input integer label);
    begin
      checked = checked + 1;
      if ({cout, carry_out, sum, carry} !== {model_cout, model_carry_out, model_sum, model_carry}) begin
        mismatches = mismatches + 1;
        if (mismatches <= 5)
          $display("column_tb: check %0d: column %b %b %b %b, model %b %b %b %b", label,
                   cout, carry_out, sum, carry, model_cout, model_carry_out, model_sum, model_carry);
      end
    end
  endtask

  // one vector in at a falling edge, the outputs compared first; with count set, the
  // model's outputs are held to the count of the vector two edges back
  task step(input [12:0] bits, input integer label, input count);
    begin
      @(negedge clk);
      compare(label);
      if (count && ones(applied[0]) !== model_sum + 2 * (model_carry + model_carry_out[0]
          + model_carry_out[1] + model_cout[0] + model_cout[1] + model_cout[2]))
        arithmetic = arithmetic + 1;
      applied[0] = applied[1];
      applied[1] = bits;
      {carry_in, cin, pp} = bits;
    end
  endtask

  initial begin
    checked = 0;
    mismatches = 0;
    arithmetic = 0;
    reset_faults = 0;

    // reset: two cycles with rst_n low, every output low
    repeat (2) @(negedge clk);
    if ({cout, carry_out, sum, carry} !== 7'd0) reset_faults = reset_faults + 1;
    rst_n = 1'b1;

    // every pattern; each comes out two rising edges after it goes in
    for (vector = 0; vector < VECTORS + 2; vector = vector + 1)
      step(vector < VECTORS ? vector[12:0] : ALL_ONE, vector, vector >= 2);

    // reset from all ones, asserted between edges, released at a falling edge
    @(posedge clk);
    #1 rst_n = 1'b0;
    #1 if ({cout, carry_out, sum, carry} !== 7'd0) reset_faults = reset_faults + 1;
    compare(-1);
    repeat (2) step(ALL_ONE, -2, 1'b0);
    rst_n = 1'b1;
    repeat (3) step(ALL_ONE, -3, 1'b0);

    if (mismatches == 0 && arithmetic == 0 && reset_faults == 0)
      $display("column_tb: PASS %0d vectors, %0d checks, 0 mismatches", VECTORS, checked);
    else
      $display("column_tb: FAIL %0d vectors, %0d checks, %0d mismatches, %0d against the arithmetic, %0d at reset",
               VECTORS, checked, mismatches, arithmetic, reset_faults);
    $finish;
  end
endmodule
