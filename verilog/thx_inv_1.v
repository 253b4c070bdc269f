// ---------------------------------------------------------------------------
// thx_inv_1.v
// Inverter, drive 1, function only
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module thx_inv_1 (A, Y);
  input  A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
