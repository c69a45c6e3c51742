// the functional model of emq_cmp42_1 over the input vectors listed in +vectors=FILE
`timescale 1ns / 1ps
module cmp42_table_bench;
  reg [4:0] vectors[0:31];
  reg [8*1024-1:0] path;
  reg x1, x2, x3, x4, cin;
  wire s, c, cout;
  integer row;

  emq_cmp42_1 dut (
      .X1(x1),
      .X2(x2),
      .X3(x3),
      .X4(x4),
      .CIN(cin),
      .S(s),
      .C(c),
      .COUT(cout)
  );

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
    $readmemb(path, vectors);
    for (row = 0; row < 32; row = row + 1) begin
      {x1, x2, x3, x4, cin} = vectors[row];
      #1;
      $display("%0d %b %b %b", row, s, c, cout);
    end
    $finish;
  end
endmodule
