// Written by char (python -m char) from the delays of lib/jevra__tt_025C_1v80.lib at 0.1 ns and 10 fF; `make lib` writes it again.
`timescale 1ns / 1ps
`celldefine
module jv_xor2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = A ^ B;

  specify
    if (~B) (A +=> Y) = (0.231, 0.273);
    if (B) (A -=> Y) = (0.265, 0.266);
    if (~A) (B +=> Y) = (0.180, 0.246);
    if (A) (B -=> Y) = (0.267, 0.219);
  endspecify
endmodule
`endcelldefine
