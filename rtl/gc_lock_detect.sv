// Decision run-length detector

module gc_lock_detect (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic clear,
    input  logic sample,
    input  logic early,
    output logic quiet_short,
    output logic quiet_long,
    output logic run_lost
);

    localparam int RUN_LIMIT    = 6;
    localparam int WINDOW_SHORT = 16;
    localparam int WINDOW_LONG  = 32;
    localparam int LOSS_RUN     = 16;

    localparam logic [4:0] RUN_SATURATE   = 5'(LOSS_RUN);
    localparam logic [4:0] QUIET_SATURATE = 5'(WINDOW_LONG - RUN_LIMIT);

    logic       previous;
    logic [4:0] run_length;
    logic [4:0] quiet_count;
    logic [4:0] run_length_next;

    // Extend or restart the current run
    always_comb begin
        if (run_length != 5'd0 && early == previous)
            run_length_next = (run_length == RUN_SATURATE) ? run_length : run_length + 5'd1;
        else
            run_length_next = 5'd1;
    end

    // A window of W decisions holds a run longer than RUN_LIMIT exactly when
    // one of its last W - RUN_LIMIT decisions was the seventh or later of its
    // run, so a count of decisions since the last such one is enough.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            previous    <= 1'b0;
            run_length  <= 5'd0;
            quiet_count <= 5'd0;
        end else if (clear) begin
            previous    <= 1'b0;
            run_length  <= 5'd0;
            quiet_count <= 5'd0;
        end else if (sample) begin
            previous   <= early;
            run_length <= run_length_next;
            if (run_length_next > 5'(RUN_LIMIT))
                quiet_count <= 5'd0;
            else if (quiet_count != QUIET_SATURATE)
                quiet_count <= quiet_count + 5'd1;
        end
    end

    assign quiet_short = (quiet_count >= 5'(WINDOW_SHORT - RUN_LIMIT));
    assign quiet_long  = (quiet_count >= 5'(WINDOW_LONG - RUN_LIMIT));
    assign run_lost    = (run_length >= 5'(LOSS_RUN));

endmodule
