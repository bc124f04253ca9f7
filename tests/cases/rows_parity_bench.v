// Parity bench for jv_rows: each vector is printed with the answer of the tree.
`timescale 1ns / 1ps
module rows_parity_bench;
  reg [15:0] a;
  reg [15:0] b;
  wire par;
  integer seed;
  integer i;

  jv_rows dut (.a(a), .b(b), .par(par));

  task show;
    begin
      #5 $display("jv_vector %h %h %b", a, b, par);
    end
  endtask

  initial begin
    // WALKING ONES AND ZEROS
    for (i = 0; i < 32; i = i + 1) begin
      {a, b} = 32'd1 << i;
      show;
      {a, b} = ~(32'd1 << i);
      show;
    end
    // RANDOM
    seed = 20240611;
    for (i = 0; i < 512; i = i + 1) begin
      a = $random(seed);
      b = $random(seed);
      show;
    end
    $finish;
  end
endmodule
