// ---------------------------------------------------------------------------
// async_reset.v
// Mapping case: flip-flops with asynchronous reset
// ---------------------------------------------------------------------------
module async_reset (
    input  wire       clk,
    input  wire       reset_n,
    input  wire [1:0] d,
    output reg  [1:0] q
);

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            q <= 2'b00;
        else
            q <= d;
    end

endmodule
