// Cycle slip watch

module gc_slip_watch (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        armed,
    input  logic [11:0] fb_count,
    output logic        slipped
);

    logic [11:0] ref_count;
    logic [11:0] base;
    logic        based;
    logic [11:0] lead;
    logic [11:0] offset;

    // fb edges minus reference edges. In lock its sampled value takes one of
    // two neighbouring values, because the fb edge sits at the reference edge,
    // so a move of two from the value taken at lock is at least one whole slip.
    assign lead    = fb_count - ref_count;
    assign offset  = lead - base;
    assign slipped = armed && based && offset >= 12'd2 && offset <= 12'hFFE;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ref_count <= 12'd0;
            base      <= 12'd0;
            based     <= 1'b0;
        end else begin
            ref_count <= ref_count + 12'd1;
            if (!armed) begin
                based <= 1'b0;
            end else if (!based) begin
                base  <= lead;
                based <= 1'b1;
            end
        end
    end

endmodule
