// ---------------------------------------------------------------------------
// thx_cfgreg16.v
// 16-bit configuration register with readback
// ---------------------------------------------------------------------------
// The chain runs from shift_in through bit0 to bit15, so the first bit
// shifted in ends at cfg[15]. Both data inputs of each update latch come
// from its own flip-flop.
module thx_cfgreg16 (shift_clk, shift_in, shift_out, update, capture, cs_n, cfg, cfg_n, id);
  input         shift_clk;
  input         shift_in;
  output        shift_out;
  input         update;
  input         capture;
  input         cs_n;
  output [15:0] cfg;
  output [15:0] cfg_n;
  output  [3:0] id;

  wire   [15:0] chain;
  wire   [15:0] next;
  wire   [15:0] held;
  wire          selected;
  wire          update_n;
  wire          write;
  wire          write_enable;
  wire          readback_request_n;
  wire          readback_n;
  wire          readback;

  // Control decoding
  thx_inv_1    select_invert     (.A(cs_n),        .Y(selected));
  thx_inv_1    update_invert     (.A(update),      .Y(update_n));
  thx_nor2_1   update_gate       (.A(update_n),    .B(cs_n),               .Y(write));
  thx_buf_2    update_driver     (.A(write),       .X(write_enable));
  thx_nand2_1  capture_gate      (.A(capture),     .B(selected),           .Y(readback_request_n));

  // The readback select is registered on shift_clk, so it changes just after
  // a rising edge and the chain never samples it in transit.
  thx_dff_1    readback_register (.CLK(shift_clk), .D(readback_request_n), .Q(readback_n));
  thx_inv_4    readback_driver   (.A(readback_n),  .Y(readback));

  // Serial output
  thx_buf_2    serial_driver     (.A(chain[15]),   .X(shift_out));

  // Identity code 4'b1010
  thx_tielo    id0_tie           (.LO(id[0]));
  thx_tiehi    id1_tie           (.HI(id[1]));
  thx_tielo    id2_tie           (.LO(id[2]));
  thx_tiehi    id3_tie           (.HI(id[3]));

  // Bit 0
  thx_mux2_1   bit0_load         (.A0(shift_in),   .A1(held[0]),           .S(readback),     .X(next[0]));
  thx_sdtdff_1 bit0_shift        (.CLK(shift_clk), .D(next[0]),            .Q(chain[0]));
  thx_sdtlat_1 bit0_hold         (.D1(chain[0]),   .D2(chain[0]),          .G(write_enable), .Q(held[0]));
  thx_inv_1    bit0_low          (.A(held[0]),     .Y(cfg_n[0]));
  thx_inv_1    bit0_high         (.A(cfg_n[0]),    .Y(cfg[0]));

  // Bit 1
  thx_mux2_1   bit1_load         (.A0(chain[0]),   .A1(held[1]),           .S(readback),     .X(next[1]));
  thx_sdtdff_1 bit1_shift        (.CLK(shift_clk), .D(next[1]),            .Q(chain[1]));
  thx_sdtlat_1 bit1_hold         (.D1(chain[1]),   .D2(chain[1]),          .G(write_enable), .Q(held[1]));
  thx_inv_1    bit1_low          (.A(held[1]),     .Y(cfg_n[1]));
  thx_inv_1    bit1_high         (.A(cfg_n[1]),    .Y(cfg[1]));

  // Bit 2
  thx_mux2_1   bit2_load         (.A0(chain[1]),   .A1(held[2]),           .S(readback),     .X(next[2]));
  thx_sdtdff_1 bit2_shift        (.CLK(shift_clk), .D(next[2]),            .Q(chain[2]));
  thx_sdtlat_1 bit2_hold         (.D1(chain[2]),   .D2(chain[2]),          .G(write_enable), .Q(held[2]));
  thx_inv_1    bit2_low          (.A(held[2]),     .Y(cfg_n[2]));
  thx_inv_1    bit2_high         (.A(cfg_n[2]),    .Y(cfg[2]));

  // Bit 3
  thx_mux2_1   bit3_load         (.A0(chain[2]),   .A1(held[3]),           .S(readback),     .X(next[3]));
  thx_sdtdff_1 bit3_shift        (.CLK(shift_clk), .D(next[3]),            .Q(chain[3]));
  thx_sdtlat_1 bit3_hold         (.D1(chain[3]),   .D2(chain[3]),          .G(write_enable), .Q(held[3]));
  thx_inv_1    bit3_low          (.A(held[3]),     .Y(cfg_n[3]));
  thx_inv_1    bit3_high         (.A(cfg_n[3]),    .Y(cfg[3]));

  // Bit 4
  thx_mux2_1   bit4_load         (.A0(chain[3]),   .A1(held[4]),           .S(readback),     .X(next[4]));
  thx_sdtdff_1 bit4_shift        (.CLK(shift_clk), .D(next[4]),            .Q(chain[4]));
  thx_sdtlat_1 bit4_hold         (.D1(chain[4]),   .D2(chain[4]),          .G(write_enable), .Q(held[4]));
  thx_inv_1    bit4_low          (.A(held[4]),     .Y(cfg_n[4]));
  thx_inv_1    bit4_high         (.A(cfg_n[4]),    .Y(cfg[4]));

  // Bit 5
  thx_mux2_1   bit5_load         (.A0(chain[4]),   .A1(held[5]),           .S(readback),     .X(next[5]));
  thx_sdtdff_1 bit5_shift        (.CLK(shift_clk), .D(next[5]),            .Q(chain[5]));
  thx_sdtlat_1 bit5_hold         (.D1(chain[5]),   .D2(chain[5]),          .G(write_enable), .Q(held[5]));
  thx_inv_1    bit5_low          (.A(held[5]),     .Y(cfg_n[5]));
  thx_inv_1    bit5_high         (.A(cfg_n[5]),    .Y(cfg[5]));

  // Bit 6
  thx_mux2_1   bit6_load         (.A0(chain[5]),   .A1(held[6]),           .S(readback),     .X(next[6]));
  thx_sdtdff_1 bit6_shift        (.CLK(shift_clk), .D(next[6]),            .Q(chain[6]));
  thx_sdtlat_1 bit6_hold         (.D1(chain[6]),   .D2(chain[6]),          .G(write_enable), .Q(held[6]));
  thx_inv_1    bit6_low          (.A(held[6]),     .Y(cfg_n[6]));
  thx_inv_1    bit6_high         (.A(cfg_n[6]),    .Y(cfg[6]));

  // Bit 7
  thx_mux2_1   bit7_load         (.A0(chain[6]),   .A1(held[7]),           .S(readback),     .X(next[7]));
  thx_sdtdff_1 bit7_shift        (.CLK(shift_clk), .D(next[7]),            .Q(chain[7]));
  thx_sdtlat_1 bit7_hold         (.D1(chain[7]),   .D2(chain[7]),          .G(write_enable), .Q(held[7]));
  thx_inv_1    bit7_low          (.A(held[7]),     .Y(cfg_n[7]));
  thx_inv_1    bit7_high         (.A(cfg_n[7]),    .Y(cfg[7]));

  // Bit 8
  thx_mux2_1   bit8_load         (.A0(chain[7]),   .A1(held[8]),           .S(readback),     .X(next[8]));
  thx_sdtdff_1 bit8_shift        (.CLK(shift_clk), .D(next[8]),            .Q(chain[8]));
  thx_sdtlat_1 bit8_hold         (.D1(chain[8]),   .D2(chain[8]),          .G(write_enable), .Q(held[8]));
  thx_inv_1    bit8_low          (.A(held[8]),     .Y(cfg_n[8]));
  thx_inv_1    bit8_high         (.A(cfg_n[8]),    .Y(cfg[8]));

  // Bit 9
  thx_mux2_1   bit9_load         (.A0(chain[8]),   .A1(held[9]),           .S(readback),     .X(next[9]));
  thx_sdtdff_1 bit9_shift        (.CLK(shift_clk), .D(next[9]),            .Q(chain[9]));
  thx_sdtlat_1 bit9_hold         (.D1(chain[9]),   .D2(chain[9]),          .G(write_enable), .Q(held[9]));
  thx_inv_1    bit9_low          (.A(held[9]),     .Y(cfg_n[9]));
  thx_inv_1    bit9_high         (.A(cfg_n[9]),    .Y(cfg[9]));

  // Bit 10
  thx_mux2_1   bit10_load        (.A0(chain[9]),   .A1(held[10]),          .S(readback),     .X(next[10]));
  thx_sdtdff_1 bit10_shift       (.CLK(shift_clk), .D(next[10]),           .Q(chain[10]));
  thx_sdtlat_1 bit10_hold        (.D1(chain[10]),  .D2(chain[10]),         .G(write_enable), .Q(held[10]));
  thx_inv_1    bit10_low         (.A(held[10]),    .Y(cfg_n[10]));
  thx_inv_1    bit10_high        (.A(cfg_n[10]),   .Y(cfg[10]));

  // Bit 11
  thx_mux2_1   bit11_load        (.A0(chain[10]),  .A1(held[11]),          .S(readback),     .X(next[11]));
  thx_sdtdff_1 bit11_shift       (.CLK(shift_clk), .D(next[11]),           .Q(chain[11]));
  thx_sdtlat_1 bit11_hold        (.D1(chain[11]),  .D2(chain[11]),         .G(write_enable), .Q(held[11]));
  thx_inv_1    bit11_low         (.A(held[11]),    .Y(cfg_n[11]));
  thx_inv_1    bit11_high        (.A(cfg_n[11]),   .Y(cfg[11]));

  // Bit 12
  thx_mux2_1   bit12_load        (.A0(chain[11]),  .A1(held[12]),          .S(readback),     .X(next[12]));
  thx_sdtdff_1 bit12_shift       (.CLK(shift_clk), .D(next[12]),           .Q(chain[12]));
  thx_sdtlat_1 bit12_hold        (.D1(chain[12]),  .D2(chain[12]),         .G(write_enable), .Q(held[12]));
  thx_inv_1    bit12_low         (.A(held[12]),    .Y(cfg_n[12]));
  thx_inv_1    bit12_high        (.A(cfg_n[12]),   .Y(cfg[12]));

  // Bit 13
  thx_mux2_1   bit13_load        (.A0(chain[12]),  .A1(held[13]),          .S(readback),     .X(next[13]));
  thx_sdtdff_1 bit13_shift       (.CLK(shift_clk), .D(next[13]),           .Q(chain[13]));
  thx_sdtlat_1 bit13_hold        (.D1(chain[13]),  .D2(chain[13]),         .G(write_enable), .Q(held[13]));
  thx_inv_1    bit13_low         (.A(held[13]),    .Y(cfg_n[13]));
  thx_inv_1    bit13_high        (.A(cfg_n[13]),   .Y(cfg[13]));

  // Bit 14
  thx_mux2_1   bit14_load        (.A0(chain[13]),  .A1(held[14]),          .S(readback),     .X(next[14]));
  thx_sdtdff_1 bit14_shift       (.CLK(shift_clk), .D(next[14]),           .Q(chain[14]));
  thx_sdtlat_1 bit14_hold        (.D1(chain[14]),  .D2(chain[14]),         .G(write_enable), .Q(held[14]));
  thx_inv_1    bit14_low         (.A(held[14]),    .Y(cfg_n[14]));
  thx_inv_1    bit14_high        (.A(cfg_n[14]),   .Y(cfg[14]));

  // Bit 15
  thx_mux2_1   bit15_load        (.A0(chain[14]),  .A1(held[15]),          .S(readback),     .X(next[15]));
  thx_sdtdff_1 bit15_shift       (.CLK(shift_clk), .D(next[15]),           .Q(chain[15]));
  thx_sdtlat_1 bit15_hold        (.D1(chain[15]),  .D2(chain[15]),         .G(write_enable), .Q(held[15]));
  thx_inv_1    bit15_low         (.A(held[15]),    .Y(cfg_n[15]));
  thx_inv_1    bit15_high        (.A(cfg_n[15]),   .Y(cfg[15]));
endmodule
