// ---------------------------------------------------------------------------
// thx_cfgreg16.v
// 16-bit configuration register, third form
// ---------------------------------------------------------------------------
// The shift chain runs from shift_in through bit0 to bit15, whose output is
// shift_out, so the first bit shifted in ends at cfg[15]. Each update latch
// takes both data inputs from its own flip-flop.
module thx_cfgreg16 (shift_clk, shift_in, shift_out, update, cfg, cfg_n);
  input         shift_clk;
  input         shift_in;
  output        shift_out;
  input         update;
  output [15:0] cfg;
  output [15:0] cfg_n;

  wire   [14:0] chain;
  wire   [15:0] held;

  thx_sdtdff_1 bit0_shift  (.CLK(shift_clk), .D(shift_in),  .Q(chain[0]));
  thx_sdtlat_1 bit0_hold   (.D1(chain[0]),  .D2(chain[0]),  .G(update),    .Q(held[0]));
  thx_inv_1    bit0_low    (.A(held[0]),   .Y(cfg_n[0]));
  thx_inv_1    bit0_high   (.A(cfg_n[0]),  .Y(cfg[0]));

  thx_sdtdff_1 bit1_shift  (.CLK(shift_clk), .D(chain[0]),  .Q(chain[1]));
  thx_sdtlat_1 bit1_hold   (.D1(chain[1]),  .D2(chain[1]),  .G(update),    .Q(held[1]));
  thx_inv_1    bit1_low    (.A(held[1]),   .Y(cfg_n[1]));
  thx_inv_1    bit1_high   (.A(cfg_n[1]),  .Y(cfg[1]));

  thx_sdtdff_1 bit2_shift  (.CLK(shift_clk), .D(chain[1]),  .Q(chain[2]));
  thx_sdtlat_1 bit2_hold   (.D1(chain[2]),  .D2(chain[2]),  .G(update),    .Q(held[2]));
  thx_inv_1    bit2_low    (.A(held[2]),   .Y(cfg_n[2]));
  thx_inv_1    bit2_high   (.A(cfg_n[2]),  .Y(cfg[2]));

  thx_sdtdff_1 bit3_shift  (.CLK(shift_clk), .D(chain[2]),  .Q(chain[3]));
  thx_sdtlat_1 bit3_hold   (.D1(chain[3]),  .D2(chain[3]),  .G(update),    .Q(held[3]));
  thx_inv_1    bit3_low    (.A(held[3]),   .Y(cfg_n[3]));
  thx_inv_1    bit3_high   (.A(cfg_n[3]),  .Y(cfg[3]));

  thx_sdtdff_1 bit4_shift  (.CLK(shift_clk), .D(chain[3]),  .Q(chain[4]));
  thx_sdtlat_1 bit4_hold   (.D1(chain[4]),  .D2(chain[4]),  .G(update),    .Q(held[4]));
  thx_inv_1    bit4_low    (.A(held[4]),   .Y(cfg_n[4]));
  thx_inv_1    bit4_high   (.A(cfg_n[4]),  .Y(cfg[4]));

  thx_sdtdff_1 bit5_shift  (.CLK(shift_clk), .D(chain[4]),  .Q(chain[5]));
  thx_sdtlat_1 bit5_hold   (.D1(chain[5]),  .D2(chain[5]),  .G(update),    .Q(held[5]));
  thx_inv_1    bit5_low    (.A(held[5]),   .Y(cfg_n[5]));
  thx_inv_1    bit5_high   (.A(cfg_n[5]),  .Y(cfg[5]));

  thx_sdtdff_1 bit6_shift  (.CLK(shift_clk), .D(chain[5]),  .Q(chain[6]));
  thx_sdtlat_1 bit6_hold   (.D1(chain[6]),  .D2(chain[6]),  .G(update),    .Q(held[6]));
  thx_inv_1    bit6_low    (.A(held[6]),   .Y(cfg_n[6]));
  thx_inv_1    bit6_high   (.A(cfg_n[6]),  .Y(cfg[6]));

  thx_sdtdff_1 bit7_shift  (.CLK(shift_clk), .D(chain[6]),  .Q(chain[7]));
  thx_sdtlat_1 bit7_hold   (.D1(chain[7]),  .D2(chain[7]),  .G(update),    .Q(held[7]));
  thx_inv_1    bit7_low    (.A(held[7]),   .Y(cfg_n[7]));
  thx_inv_1    bit7_high   (.A(cfg_n[7]),  .Y(cfg[7]));

  thx_sdtdff_1 bit8_shift  (.CLK(shift_clk), .D(chain[7]),  .Q(chain[8]));
  thx_sdtlat_1 bit8_hold   (.D1(chain[8]),  .D2(chain[8]),  .G(update),    .Q(held[8]));
  thx_inv_1    bit8_low    (.A(held[8]),   .Y(cfg_n[8]));
  thx_inv_1    bit8_high   (.A(cfg_n[8]),  .Y(cfg[8]));

  thx_sdtdff_1 bit9_shift  (.CLK(shift_clk), .D(chain[8]),  .Q(chain[9]));
  thx_sdtlat_1 bit9_hold   (.D1(chain[9]),  .D2(chain[9]),  .G(update),    .Q(held[9]));
  thx_inv_1    bit9_low    (.A(held[9]),   .Y(cfg_n[9]));
  thx_inv_1    bit9_high   (.A(cfg_n[9]),  .Y(cfg[9]));

  thx_sdtdff_1 bit10_shift (.CLK(shift_clk), .D(chain[9]),  .Q(chain[10]));
  thx_sdtlat_1 bit10_hold  (.D1(chain[10]), .D2(chain[10]), .G(update),    .Q(held[10]));
  thx_inv_1    bit10_low   (.A(held[10]),  .Y(cfg_n[10]));
  thx_inv_1    bit10_high  (.A(cfg_n[10]), .Y(cfg[10]));

  thx_sdtdff_1 bit11_shift (.CLK(shift_clk), .D(chain[10]), .Q(chain[11]));
  thx_sdtlat_1 bit11_hold  (.D1(chain[11]), .D2(chain[11]), .G(update),    .Q(held[11]));
  thx_inv_1    bit11_low   (.A(held[11]),  .Y(cfg_n[11]));
  thx_inv_1    bit11_high  (.A(cfg_n[11]), .Y(cfg[11]));

  thx_sdtdff_1 bit12_shift (.CLK(shift_clk), .D(chain[11]), .Q(chain[12]));
  thx_sdtlat_1 bit12_hold  (.D1(chain[12]), .D2(chain[12]), .G(update),    .Q(held[12]));
  thx_inv_1    bit12_low   (.A(held[12]),  .Y(cfg_n[12]));
  thx_inv_1    bit12_high  (.A(cfg_n[12]), .Y(cfg[12]));

  thx_sdtdff_1 bit13_shift (.CLK(shift_clk), .D(chain[12]), .Q(chain[13]));
  thx_sdtlat_1 bit13_hold  (.D1(chain[13]), .D2(chain[13]), .G(update),    .Q(held[13]));
  thx_inv_1    bit13_low   (.A(held[13]),  .Y(cfg_n[13]));
  thx_inv_1    bit13_high  (.A(cfg_n[13]), .Y(cfg[13]));

  thx_sdtdff_1 bit14_shift (.CLK(shift_clk), .D(chain[13]), .Q(chain[14]));
  thx_sdtlat_1 bit14_hold  (.D1(chain[14]), .D2(chain[14]), .G(update),    .Q(held[14]));
  thx_inv_1    bit14_low   (.A(held[14]),  .Y(cfg_n[14]));
  thx_inv_1    bit14_high  (.A(cfg_n[14]), .Y(cfg[14]));

  thx_sdtdff_1 bit15_shift (.CLK(shift_clk), .D(chain[14]), .Q(shift_out));
  thx_sdtlat_1 bit15_hold  (.D1(shift_out), .D2(shift_out), .G(update),    .Q(held[15]));
  thx_inv_1    bit15_low   (.A(held[15]),  .Y(cfg_n[15]));
  thx_inv_1    bit15_high  (.A(cfg_n[15]), .Y(cfg[15]));
endmodule
