// ---------------------------------------------------------------------------
// thx_tap.v
// Well and substrate tie, no logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module thx_tap ();
endmodule
`endcelldefine
