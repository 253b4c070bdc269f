// ---------------------------------------------------------------------------
// tb_thx_cfgreg16.v
// Gate-level testbench of thx_cfgreg16
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_thx_cfgreg16;
  reg  [15:0] d;
  reg         update;
  wire [15:0] cfg;
  wire [15:0] cfg_n;
  integer     checks;
  integer     errors;
  integer     index;
  reg  [15:0] lfsr;
  reg  [15:0] stored;

  thx_cfgreg16 dut (.d(d), .update(update), .cfg(cfg), .cfg_n(cfg_n));

  task compare(input [15:0] value);
    begin
      checks = checks + 1;
      if (cfg !== value || cfg_n !== ~value) begin
        errors = errors + 1;
        $display("mismatch: expected %h, cfg %h and cfg_n %h", value, cfg, cfg_n);
      end
    end
  endtask

  // Load a word through the open latches, then close them and disturb d
  task load(input [15:0] value, input [15:0] disturbance);
    begin
      update = 1'b1;
      d = value;
      #20;
      compare(value);
      update = 1'b0;
      #20;
      d = disturbance;
      #20;
      compare(value);
    end
  endtask

  initial begin
    checks = 0;
    errors = 0;
    update = 1'b0;
    d = 16'h0000;

    // Walking ones and zeros
    load(16'h0000, 16'hffff);
    load(16'hffff, 16'h0000);
    for (index = 0; index < 16; index = index + 1) begin
      load(16'h0001 << index, ~(16'h0001 << index));
      load(~(16'h0001 << index), 16'h0001 << index);
    end

    // Pseudo-random words
    lfsr = 16'hace1;
    for (index = 0; index < 32; index = index + 1) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      stored = lfsr;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      load(stored, lfsr);
    end

    if (errors == 0)
      $display("gate-level: %0d checks passed", checks);
    else
      $display("gate-level: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
