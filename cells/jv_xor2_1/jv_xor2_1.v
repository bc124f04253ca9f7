// Two-input exclusive OR of drive 1; delays come with the Liberty.
`timescale 1ns / 1ps
`celldefine
module jv_xor2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  xor (Y, A, B);
endmodule
`endcelldefine
