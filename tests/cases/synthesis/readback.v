// ---------------------------------------------------------------------------
// readback.v
// Mapping case: counter and register with readback
// ---------------------------------------------------------------------------
module readback (
    input  wire       clk,
    input  wire       reset,
    input  wire       load,
    input  wire [3:0] value,
    input  wire       select,
    output wire [3:0] data,
    output wire       zero,
    output wire       one
);

    reg [3:0] count;
    reg [3:0] held;

    always @(posedge clk) begin
        if (reset)
            count <= 4'd0;
        else
            count <= count + 4'd1;
        if (load)
            held <= value;
    end

    assign data = select ? held : count;
    assign zero = 1'b0;
    assign one  = 1'b1;

endmodule
