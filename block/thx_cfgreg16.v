// ---------------------------------------------------------------------------
// thx_cfgreg16.v
// 16-bit configuration register, second form
// ---------------------------------------------------------------------------
// Each bit holds its update latch and its output drivers: thx_sdtlat_1
// takes d while update is high, and two thx_inv_1 drive cfg_n and cfg.
// Both data inputs of the latch take d until the shift flip-flops and
// their D2 chains arrive; the readback multiplexer follows with thx_mux2_1.
module thx_cfgreg16 (d, update, cfg, cfg_n);
  input  [15:0] d;
  input         update;
  output [15:0] cfg;
  output [15:0] cfg_n;

  wire   [15:0] held;

  thx_sdtlat_1 bit0_hold   (.D1(d[0]),      .D2(d[0]),      .G(update), .Q(held[0]));
  thx_inv_1    bit0_low    (.A(held[0]),   .Y(cfg_n[0]));
  thx_inv_1    bit0_high   (.A(cfg_n[0]),  .Y(cfg[0]));
  thx_sdtlat_1 bit1_hold   (.D1(d[1]),      .D2(d[1]),      .G(update), .Q(held[1]));
  thx_inv_1    bit1_low    (.A(held[1]),   .Y(cfg_n[1]));
  thx_inv_1    bit1_high   (.A(cfg_n[1]),  .Y(cfg[1]));
  thx_sdtlat_1 bit2_hold   (.D1(d[2]),      .D2(d[2]),      .G(update), .Q(held[2]));
  thx_inv_1    bit2_low    (.A(held[2]),   .Y(cfg_n[2]));
  thx_inv_1    bit2_high   (.A(cfg_n[2]),  .Y(cfg[2]));
  thx_sdtlat_1 bit3_hold   (.D1(d[3]),      .D2(d[3]),      .G(update), .Q(held[3]));
  thx_inv_1    bit3_low    (.A(held[3]),   .Y(cfg_n[3]));
  thx_inv_1    bit3_high   (.A(cfg_n[3]),  .Y(cfg[3]));
  thx_sdtlat_1 bit4_hold   (.D1(d[4]),      .D2(d[4]),      .G(update), .Q(held[4]));
  thx_inv_1    bit4_low    (.A(held[4]),   .Y(cfg_n[4]));
  thx_inv_1    bit4_high   (.A(cfg_n[4]),  .Y(cfg[4]));
  thx_sdtlat_1 bit5_hold   (.D1(d[5]),      .D2(d[5]),      .G(update), .Q(held[5]));
  thx_inv_1    bit5_low    (.A(held[5]),   .Y(cfg_n[5]));
  thx_inv_1    bit5_high   (.A(cfg_n[5]),  .Y(cfg[5]));
  thx_sdtlat_1 bit6_hold   (.D1(d[6]),      .D2(d[6]),      .G(update), .Q(held[6]));
  thx_inv_1    bit6_low    (.A(held[6]),   .Y(cfg_n[6]));
  thx_inv_1    bit6_high   (.A(cfg_n[6]),  .Y(cfg[6]));
  thx_sdtlat_1 bit7_hold   (.D1(d[7]),      .D2(d[7]),      .G(update), .Q(held[7]));
  thx_inv_1    bit7_low    (.A(held[7]),   .Y(cfg_n[7]));
  thx_inv_1    bit7_high   (.A(cfg_n[7]),  .Y(cfg[7]));
  thx_sdtlat_1 bit8_hold   (.D1(d[8]),      .D2(d[8]),      .G(update), .Q(held[8]));
  thx_inv_1    bit8_low    (.A(held[8]),   .Y(cfg_n[8]));
  thx_inv_1    bit8_high   (.A(cfg_n[8]),  .Y(cfg[8]));
  thx_sdtlat_1 bit9_hold   (.D1(d[9]),      .D2(d[9]),      .G(update), .Q(held[9]));
  thx_inv_1    bit9_low    (.A(held[9]),   .Y(cfg_n[9]));
  thx_inv_1    bit9_high   (.A(cfg_n[9]),  .Y(cfg[9]));
  thx_sdtlat_1 bit10_hold  (.D1(d[10]),     .D2(d[10]),     .G(update), .Q(held[10]));
  thx_inv_1    bit10_low   (.A(held[10]),  .Y(cfg_n[10]));
  thx_inv_1    bit10_high  (.A(cfg_n[10]), .Y(cfg[10]));
  thx_sdtlat_1 bit11_hold  (.D1(d[11]),     .D2(d[11]),     .G(update), .Q(held[11]));
  thx_inv_1    bit11_low   (.A(held[11]),  .Y(cfg_n[11]));
  thx_inv_1    bit11_high  (.A(cfg_n[11]), .Y(cfg[11]));
  thx_sdtlat_1 bit12_hold  (.D1(d[12]),     .D2(d[12]),     .G(update), .Q(held[12]));
  thx_inv_1    bit12_low   (.A(held[12]),  .Y(cfg_n[12]));
  thx_inv_1    bit12_high  (.A(cfg_n[12]), .Y(cfg[12]));
  thx_sdtlat_1 bit13_hold  (.D1(d[13]),     .D2(d[13]),     .G(update), .Q(held[13]));
  thx_inv_1    bit13_low   (.A(held[13]),  .Y(cfg_n[13]));
  thx_inv_1    bit13_high  (.A(cfg_n[13]), .Y(cfg[13]));
  thx_sdtlat_1 bit14_hold  (.D1(d[14]),     .D2(d[14]),     .G(update), .Q(held[14]));
  thx_inv_1    bit14_low   (.A(held[14]),  .Y(cfg_n[14]));
  thx_inv_1    bit14_high  (.A(cfg_n[14]), .Y(cfg[14]));
  thx_sdtlat_1 bit15_hold  (.D1(d[15]),     .D2(d[15]),     .G(update), .Q(held[15]));
  thx_inv_1    bit15_low   (.A(held[15]),  .Y(cfg_n[15]));
  thx_inv_1    bit15_high  (.A(cfg_n[15]), .Y(cfg[15]));
endmodule
