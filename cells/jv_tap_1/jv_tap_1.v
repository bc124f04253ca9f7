// Well and substrate tie of the row, with no logic.
`timescale 1ns / 1ps
`celldefine
module jv_tap_1 ();
endmodule
`endcelldefine
