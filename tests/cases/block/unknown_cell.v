// ---------------------------------------------------------------------------
// unknown_cell.v
// Netlist with a cell that has no model
// ---------------------------------------------------------------------------
module thx_cfgreg16 (shift_clk, shift_in, shift_out, update, cfg, cfg_n);
  input         shift_clk;
  input         shift_in;
  output        shift_out;
  input         update;
  output [15:0] cfg;
  output [15:0] cfg_n;

  thx_inv_1    first  (.A(shift_in), .Y(shift_out));
  thx_nocell_1 second (.A(update),
    .Y(cfg[0]));
endmodule
