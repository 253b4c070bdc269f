// ---------------------------------------------------------------------------
// event_counter.v
// Event counter with limit register and readback
// ---------------------------------------------------------------------------
module event_counter (
    input  wire       clk,
    input  wire       reset,
    input  wire       count_enable,
    input  wire       write_limit,
    input  wire [7:0] limit_in,
    input  wire       read_select,
    output wire [7:0] read_data,
    output wire       match
);

    reg [7:0] count;
    reg [7:0] limit;

    assign match     = count == limit;
    assign read_data = read_select ? limit : count;

    // Counter, cleared on reaching the limit
    always @(posedge clk) begin
        if (reset)
            count <= 8'd0;
        else if (count_enable)
            count <= match ? 8'd0 : count + 8'd1;
    end

    // Limit register
    always @(posedge clk) begin
        if (reset)
            limit <= 8'hff;
        else if (write_limit)
            limit <= limit_in;
    end

endmodule
