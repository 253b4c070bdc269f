// ---------------------------------------------------------------------------
// tb_event_counter.v
// Event counter against a reference model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_event_counter;

    localparam real PERIOD_NS = 20.0;
    localparam integer CYCLES = 600;

    reg        clk = 1'b0;
    reg        reset = 1'b1;
    reg        count_enable = 1'b0;
    reg        write_limit = 1'b0;
    reg  [7:0] limit_in = 8'd0;
    reg        read_select = 1'b0;
    wire [7:0] read_data;
    wire       match;

    event_counter dut (
        .clk(clk), .reset(reset), .count_enable(count_enable), .write_limit(write_limit),
        .limit_in(limit_in), .read_select(read_select), .read_data(read_data), .match(match)
    );

    // Reference model
    reg [7:0] model_count = 8'd0;
    reg [7:0] model_limit = 8'hff;
    wire [7:0] model_read = read_select ? model_limit : model_count;
    wire       model_match = model_count == model_limit;

    integer seed = 20261220;
    integer cycle;
    integer checks = 0;
    integer failures = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    always @(posedge clk) begin
        if (reset) begin
            model_count <= 8'd0;
            model_limit <= 8'hff;
        end else begin
            if (count_enable)
                model_count <= model_match ? 8'd0 : model_count + 8'd1;
            if (write_limit)
                model_limit <= limit_in;
        end
    end

    // Stimulus on the falling edge, checks just before the rising edge
    initial begin
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            @(negedge clk);
            reset        = cycle < 2 || ($random(seed) & 255) == 0;
            count_enable = ($random(seed) & 7) != 0;
            write_limit  = ($random(seed) & 31) == 0;
            limit_in     = ($random(seed) & 1) ? ($random(seed) & 15) : $random(seed);
            read_select  = $random(seed) & 1;
            #(PERIOD_NS / 2 - 1.0);
            if (cycle >= 2) begin
                checks = checks + 1;
                if (read_data !== model_read || match !== model_match) begin
                    failures = failures + 1;
                    if (failures <= 10)
                        $display("gate-level: cycle %0d read_select %b read_data %h match %b, expected %h %b",
                                 cycle, read_select, read_data, match, model_read, model_match);
                end
            end
        end
        if (failures == 0)
            $display("gate-level: %0d checks passed", checks);
        else
            $display("gate-level: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
