// ---------------------------------------------------------------------------
// tb_thx_cfgreg16.v
// Gate-level testbench of thx_cfgreg16
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_thx_cfgreg16;
  reg         shift_clk;
  reg         shift_in;
  reg         update;
  wire        shift_out;
  wire [15:0] cfg;
  wire [15:0] cfg_n;
  integer     checks;
  integer     errors;
  integer     index;
  reg  [15:0] chained;
  reg         chain_known;
  reg  [15:0] applied;
  reg         outputs_known;

  thx_cfgreg16 dut (.shift_clk(shift_clk), .shift_in(shift_in), .shift_out(shift_out), .update(update),
                    .cfg(cfg), .cfg_n(cfg_n));

  task compare_serial(input expected, input integer position);
    begin
      checks = checks + 1;
      if (shift_out !== expected) begin
        errors = errors + 1;
        $display("mismatch: shift_out %b before bit %0d, expected %b", shift_out, position, expected);
      end
    end
  endtask

  task compare_outputs(input [15:0] value, input [8*6-1:0] phase);
    begin
      checks = checks + 1;
      if (cfg !== value || cfg_n !== ~value) begin
        errors = errors + 1;
        $display("mismatch %0s: expected %h, cfg %h and cfg_n %h", phase, value, cfg, cfg_n);
      end
    end
  endtask

  // Shift a word in, most significant bit first, at a 50 ns period. Before
  // each rising edge shift_out carries the bit of the word in the chain that
  // has the same position as the bit now on shift_in.
  task shift(input [15:0] value);
    integer position;
    begin
      for (position = 15; position >= 0; position = position - 1) begin
        shift_in = value[position];
        #20;
        if (chain_known)
          compare_serial(chained[position], position);
        #5 shift_clk = 1'b1;
        #25 shift_clk = 1'b0;
      end
      chained = value;
      chain_known = 1'b1;
    end
  endtask

  // Pulse update with shift_clk idle; the outputs must hold while the next
  // word is shifted in.
  task load(input [15:0] value);
    begin
      shift(value);
      #20;
      if (outputs_known)
        compare_outputs(applied, "held");
      update = 1'b1;
      #25 update = 1'b0;
      #20;
      compare_outputs(value, "loaded");
      applied = value;
      outputs_known = 1'b1;
    end
  endtask

  initial begin
    checks = 0;
    errors = 0;
    chain_known = 1'b0;
    outputs_known = 1'b0;
    shift_clk = 1'b0;
    shift_in = 1'b0;
    update = 1'b0;
    #20;

    // All zeros and all ones
    load(16'h0000);
    load(16'hffff);

    // Walking one
    for (index = 0; index < 16; index = index + 1)
      load(16'h0001 << index);

    // Alternating bits, and zeros to shift the last word out
    load(16'h5555);
    load(16'haaaa);
    load(16'h0000);

    if (errors == 0)
      $display("gate-level: %0d checks passed", checks);
    else
      $display("gate-level: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
