// ---------------------------------------------------------------------------
// tb_thx_cfgreg16.v
// Gate-level testbench of thx_cfgreg16
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_thx_cfgreg16;
  reg         shift_clk;
  reg         shift_in;
  reg         update;
  reg         capture;
  reg         cs_n;
  wire        shift_out;
  wire [15:0] cfg;
  wire [15:0] cfg_n;
  wire  [3:0] id;
  integer     checks;
  integer     errors;
  integer     index;
  reg  [15:0] chained;
  reg         chain_known;
  reg  [15:0] applied;
  reg         outputs_known;
  reg  [15:0] words [0:19];

  thx_cfgreg16 dut (.shift_clk(shift_clk), .shift_in(shift_in), .shift_out(shift_out), .update(update),
                    .capture(capture), .cs_n(cs_n), .cfg(cfg), .cfg_n(cfg_n), .id(id));

  // =========================================================================
  // Checks
  // =========================================================================
  task compare_serial(input expected, input [8*8-1:0] phase, input integer position);
    begin
      checks = checks + 1;
      if (shift_out !== expected) begin
        errors = errors + 1;
        $display("mismatch %0s: shift_out %b before bit %0d, expected %b", phase, shift_out, position, expected);
      end
    end
  endtask

  task compare_outputs(input [15:0] value, input [8*10-1:0] phase);
    begin
      checks = checks + 1;
      if (cfg !== value || cfg_n !== ~value) begin
        errors = errors + 1;
        $display("mismatch %0s: expected %h, cfg %h and cfg_n %h", phase, value, cfg, cfg_n);
      end
    end
  endtask

  // =========================================================================
  // Bus cycles
  // =========================================================================
  // One rising edge of shift_clk at a 50 ns period, inputs set 25 ns ahead
  task clock(input data, input request);
    begin
      shift_in = data;
      capture = request;
      #25 shift_clk = 1'b1;
      #25 shift_clk = 1'b0;
    end
  endtask

  // Shift a word in, most significant bit first. Before each rising edge
  // shift_out carries the bit of the word in the chain that has the same
  // position as the bit then on shift_in.
  task shift(input [15:0] value, input [8*8-1:0] phase);
    integer position;
    begin
      for (position = 15; position >= 0; position = position - 1) begin
        shift_in = value[position];
        #20;
        if (chain_known)
          compare_serial(chained[position], phase, position);
        #5 shift_clk = 1'b1;
        #25 shift_clk = 1'b0;
      end
      chained = value;
      chain_known = 1'b1;
    end
  endtask

  // Pulse update with shift_clk idle. With the register selected the
  // outputs take the chain's word, otherwise they keep the last one.
  task pulse_update(input [8*10-1:0] phase);
    begin
      #20;
      if (outputs_known)
        compare_outputs(applied, "held");
      update = 1'b1;
      #25 update = 1'b0;
      #20;
      if (!cs_n) begin
        applied = chained;
        outputs_known = 1'b1;
      end
      if (outputs_known)
        compare_outputs(applied, phase);
    end
  endtask

  // Readback: capture is registered on one edge, and the next edge loads
  // the held word into the chain. With the register deselected both edges
  // shift.
  task readback;
    begin
      #20;
      if (chain_known)
        compare_serial(chained[15], "arm", 15);
      #5;
      clock(1'b0, 1'b1);
      chained = {chained[14:0], 1'b0};
      if (chain_known)
        compare_serial(chained[15], "load", 15);
      clock(1'b0, 1'b0);
      if (!cs_n)
        chained = applied;
      else
        chained = {chained[14:0], 1'b0};
    end
  endtask

  // =========================================================================
  // Sequence
  // =========================================================================
  initial begin
    checks = 0;
    errors = 0;
    chain_known = 1'b0;
    outputs_known = 1'b0;
    shift_clk = 1'b0;
    shift_in = 1'b0;
    update = 1'b0;
    capture = 1'b0;
    cs_n = 1'b0;

    // All zeros, all ones, a walking one and alternating bits
    words[0] = 16'h0000;
    words[1] = 16'hffff;
    for (index = 0; index < 16; index = index + 1)
      words[index + 2] = 16'h0001 << index;
    words[18] = 16'h5555;
    words[19] = 16'haaaa;
    #20;

    // The readback select has no reset, so one edge sets it first
    clock(1'b0, 1'b0);

    // Identity code
    checks = checks + 1;
    if (id !== 4'b1010) begin
      errors = errors + 1;
      $display("mismatch: id %b, expected 1010", id);
    end

    // Every word is written, and then read back while the next one is
    // shifted in. The complement of the held word fills the chain before
    // each readback, so a bit that is not loaded shows.
    shift(words[0], "shift");
    pulse_update("loaded");
    for (index = 1; index < 20; index = index + 1) begin
      shift(~applied, "shift");
      #20 compare_outputs(applied, "held");
      readback;
      shift(words[index], "readback");
      pulse_update("loaded");
    end
    readback;
    shift(16'h0000, "readback");

    // Deselected, update and capture are ignored and the chain still shifts
    cs_n = 1'b1;
    shift(16'h3c5a, "shift");
    pulse_update("ignored");
    readback;
    shift(16'h0000, "shift");
    cs_n = 1'b0;
    readback;
    shift(16'h0000, "readback");

    if (errors == 0)
      $display("gate-level: %0d checks passed", checks);
    else
      $display("gate-level: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
