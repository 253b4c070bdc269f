// ---------------------------------------------------------------------------
// thx_cfgreg16.v
// 16-bit configuration register, first form
// ---------------------------------------------------------------------------
// Each bit holds, for now, only its input buffer: two thx_inv_1 from d to
// cfg.  The shift flip-flop, the update latch and the readback multiplexer
// of every bit join this slice as their cells are drawn.
module thx_cfgreg16 (d, cfg);
  input  [15:0] d;
  output [15:0] cfg;

  wire   [15:0] d_n;

  thx_inv_1 bit0_in  (.A(d[0]),  .Y(d_n[0]));   thx_inv_1 bit0_out  (.A(d_n[0]),  .Y(cfg[0]));
  thx_inv_1 bit1_in  (.A(d[1]),  .Y(d_n[1]));   thx_inv_1 bit1_out  (.A(d_n[1]),  .Y(cfg[1]));
  thx_inv_1 bit2_in  (.A(d[2]),  .Y(d_n[2]));   thx_inv_1 bit2_out  (.A(d_n[2]),  .Y(cfg[2]));
  thx_inv_1 bit3_in  (.A(d[3]),  .Y(d_n[3]));   thx_inv_1 bit3_out  (.A(d_n[3]),  .Y(cfg[3]));
  thx_inv_1 bit4_in  (.A(d[4]),  .Y(d_n[4]));   thx_inv_1 bit4_out  (.A(d_n[4]),  .Y(cfg[4]));
  thx_inv_1 bit5_in  (.A(d[5]),  .Y(d_n[5]));   thx_inv_1 bit5_out  (.A(d_n[5]),  .Y(cfg[5]));
  thx_inv_1 bit6_in  (.A(d[6]),  .Y(d_n[6]));   thx_inv_1 bit6_out  (.A(d_n[6]),  .Y(cfg[6]));
  thx_inv_1 bit7_in  (.A(d[7]),  .Y(d_n[7]));   thx_inv_1 bit7_out  (.A(d_n[7]),  .Y(cfg[7]));
  thx_inv_1 bit8_in  (.A(d[8]),  .Y(d_n[8]));   thx_inv_1 bit8_out  (.A(d_n[8]),  .Y(cfg[8]));
  thx_inv_1 bit9_in  (.A(d[9]),  .Y(d_n[9]));   thx_inv_1 bit9_out  (.A(d_n[9]),  .Y(cfg[9]));
  thx_inv_1 bit10_in (.A(d[10]), .Y(d_n[10]));  thx_inv_1 bit10_out (.A(d_n[10]), .Y(cfg[10]));
  thx_inv_1 bit11_in (.A(d[11]), .Y(d_n[11]));  thx_inv_1 bit11_out (.A(d_n[11]), .Y(cfg[11]));
  thx_inv_1 bit12_in (.A(d[12]), .Y(d_n[12]));  thx_inv_1 bit12_out (.A(d_n[12]), .Y(cfg[12]));
  thx_inv_1 bit13_in (.A(d[13]), .Y(d_n[13]));  thx_inv_1 bit13_out (.A(d_n[13]), .Y(cfg[13]));
  thx_inv_1 bit14_in (.A(d[14]), .Y(d_n[14]));  thx_inv_1 bit14_out (.A(d_n[14]), .Y(cfg[14]));
  thx_inv_1 bit15_in (.A(d[15]), .Y(d_n[15]));  thx_inv_1 bit15_out (.A(d_n[15]), .Y(cfg[15]));
endmodule
