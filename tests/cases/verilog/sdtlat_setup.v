// ---------------------------------------------------------------------------
// sdtlat_setup.v
// Setup check of the thx_sdtlat_1 model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module sdtlat_setup;
  // Data edge before the falling edge of G (ns)
  parameter real LEAD = 5.0;

  reg  D1;
  reg  D2;
  reg  G;
  wire Q;

  thx_sdtlat_1 dut (.D1(D1), .D2(D2), .G(G), .Q(Q));

  // Store 0, then raise both data pins LEAD before the latch closes
  initial begin
    G  = 1'b1;
    D1 = 1'b0;
    D2 = 1'b0;
    #10 G = 1'b0;
    #10 G = 1'b1;
    #10 D1 = 1'b1;
    D2 = 1'b1;
    #(LEAD) G = 1'b0;
    #10 $display("sdtlat_setup: Q %b", Q);
    $finish;
  end
endmodule
