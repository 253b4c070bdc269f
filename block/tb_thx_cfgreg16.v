// ---------------------------------------------------------------------------
// tb_thx_cfgreg16.v
// Gate-level testbench of thx_cfgreg16
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_thx_cfgreg16;
  reg  [15:0] d;
  wire [15:0] cfg;
  wire [15:0] cfg_n;
  integer     checks;
  integer     errors;
  integer     index;
  reg  [15:0] lfsr;

  thx_cfgreg16 dut (.d(d), .cfg(cfg), .cfg_n(cfg_n));

  task apply(input [15:0] value);
    begin
      d = value;
      #10;
      checks = checks + 1;
      if (cfg !== value || cfg_n !== ~value) begin
        errors = errors + 1;
        $display("mismatch: d %h gives cfg %h and cfg_n %h", value, cfg, cfg_n);
      end
    end
  endtask

  initial begin
    checks = 0;
    errors = 0;

    // Walking ones and zeros
    apply(16'h0000);
    apply(16'hffff);
    for (index = 0; index < 16; index = index + 1) begin
      apply(16'h0001 << index);
      apply(~(16'h0001 << index));
    end

    // Pseudo-random patterns
    lfsr = 16'hace1;
    for (index = 0; index < 64; index = index + 1) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      apply(lfsr);
    end

    if (errors == 0)
      $display("gate-level: %0d checks passed", checks);
    else
      $display("gate-level: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
