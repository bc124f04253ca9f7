// Written by char (python -m char) from the delays of lib/jevra__tt_025C_1v80.lib at 0.1 ns and 10 fF; `make lib` writes it again.
`timescale 1ns / 1ps
`celldefine
module jv_xor2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = A ^ B;

  specify
    if (~B) (A +=> Y) = (0.234, 0.281);
    if (B) (A -=> Y) = (0.274, 0.277);
    if (~A) (B +=> Y) = (0.186, 0.245);
    if (A) (B -=> Y) = (0.270, 0.230);
  endspecify
endmodule
`endcelldefine
