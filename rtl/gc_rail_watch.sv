// Fine code rail watch

module gc_rail_watch (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       armed,
    input  logic [7:0] fine,
    output logic       rail_high,
    output logic       rail_low
);

    localparam logic [7:0] LOW_EDGE  = 8'd4;
    localparam logic [7:0] HIGH_EDGE = 8'd251;
    localparam logic [7:0] LAST      = 8'd255;

    logic       near_high;
    logic       near_low;
    logic       side_high;
    logic [7:0] count;
    logic       same_side;

    assign near_high = fine >= HIGH_EDGE;
    assign near_low  = fine <= LOW_EDGE;
    assign same_side = count != 8'd0 && (side_high ? near_high : near_low);

    // Flag the 256th consecutive armed cycle on one rail
    assign rail_high = armed && near_high && same_side && count == LAST;
    assign rail_low  = armed && near_low && same_side && count == LAST;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            side_high <= 1'b0;
            count     <= 8'd0;
        end else if (!armed || !(near_high || near_low)) begin
            side_high <= 1'b0;
            count     <= 8'd0;
        end else if (same_side) begin
            if (count != LAST)
                count <= count + 8'd1;
        end else begin
            side_high <= near_high;
            count     <= 8'd1;
        end
    end

endmodule
