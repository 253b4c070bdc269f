// ---------------------------------------------------------------------------
// thx_cfgreg16.v
// 16-bit configuration register, first form
// ---------------------------------------------------------------------------
// Each bit holds, for now, only its output drivers: cfg_n and cfg from two
// thx_inv_1.  The shift flip-flop, the update latch and the readback
// multiplexer of every bit join this slice as their cells are drawn.
module thx_cfgreg16 (d, cfg, cfg_n);
  input  [15:0] d;
  output [15:0] cfg;
  output [15:0] cfg_n;

  thx_inv_1 bit0_low    (.A(d[0]),      .Y(cfg_n[0]));
  thx_inv_1 bit0_high   (.A(cfg_n[0]),  .Y(cfg[0]));
  thx_inv_1 bit1_low    (.A(d[1]),      .Y(cfg_n[1]));
  thx_inv_1 bit1_high   (.A(cfg_n[1]),  .Y(cfg[1]));
  thx_inv_1 bit2_low    (.A(d[2]),      .Y(cfg_n[2]));
  thx_inv_1 bit2_high   (.A(cfg_n[2]),  .Y(cfg[2]));
  thx_inv_1 bit3_low    (.A(d[3]),      .Y(cfg_n[3]));
  thx_inv_1 bit3_high   (.A(cfg_n[3]),  .Y(cfg[3]));
  thx_inv_1 bit4_low    (.A(d[4]),      .Y(cfg_n[4]));
  thx_inv_1 bit4_high   (.A(cfg_n[4]),  .Y(cfg[4]));
  thx_inv_1 bit5_low    (.A(d[5]),      .Y(cfg_n[5]));
  thx_inv_1 bit5_high   (.A(cfg_n[5]),  .Y(cfg[5]));
  thx_inv_1 bit6_low    (.A(d[6]),      .Y(cfg_n[6]));
  thx_inv_1 bit6_high   (.A(cfg_n[6]),  .Y(cfg[6]));
  thx_inv_1 bit7_low    (.A(d[7]),      .Y(cfg_n[7]));
  thx_inv_1 bit7_high   (.A(cfg_n[7]),  .Y(cfg[7]));
  thx_inv_1 bit8_low    (.A(d[8]),      .Y(cfg_n[8]));
  thx_inv_1 bit8_high   (.A(cfg_n[8]),  .Y(cfg[8]));
  thx_inv_1 bit9_low    (.A(d[9]),      .Y(cfg_n[9]));
  thx_inv_1 bit9_high   (.A(cfg_n[9]),  .Y(cfg[9]));
  thx_inv_1 bit10_low   (.A(d[10]),     .Y(cfg_n[10]));
  thx_inv_1 bit10_high  (.A(cfg_n[10]), .Y(cfg[10]));
  thx_inv_1 bit11_low   (.A(d[11]),     .Y(cfg_n[11]));
  thx_inv_1 bit11_high  (.A(cfg_n[11]), .Y(cfg[11]));
  thx_inv_1 bit12_low   (.A(d[12]),     .Y(cfg_n[12]));
  thx_inv_1 bit12_high  (.A(cfg_n[12]), .Y(cfg[12]));
  thx_inv_1 bit13_low   (.A(d[13]),     .Y(cfg_n[13]));
  thx_inv_1 bit13_high  (.A(cfg_n[13]), .Y(cfg[13]));
  thx_inv_1 bit14_low   (.A(d[14]),     .Y(cfg_n[14]));
  thx_inv_1 bit14_high  (.A(cfg_n[14]), .Y(cfg[14]));
  thx_inv_1 bit15_low   (.A(d[15]),     .Y(cfg_n[15]));
  thx_inv_1 bit15_high  (.A(cfg_n[15]), .Y(cfg[15]));
endmodule
