// Lock and loss-of-lock detector

module gc_lock_detect (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic clear,
    input  logic sample,
    input  logic track,
    input  logic restart,
    input  logic early,
    output logic quiet_short,
    output logic settled,
    output logic lock_ok
);

    // Gear shifts in ACQUIRE: no run longer than RUN_LIMIT in the last WINDOW_SHORT
    localparam int RUN_LIMIT    = 6;
    localparam int WINDOW_SHORT = 16;

    // Lock in TRACK: sign changes among the last WINDOW decisions. A loop that
    // dithers about the reference changes sign on a third (limit cycle) to a
    // half (noise) of its decisions, and one that slews hardly ever. A run
    // limit would hold off a noise-dominated loop, whose runs reach 50.
    localparam int WINDOW          = 64;
    localparam int LOCK_CHANGES    = 4;
    localparam int SETTLE_WINDOW   = 32;
    localparam int SETTLE_CHANGES  = 3;

    localparam logic [2:0] RUN_SATURATE   = 3'(RUN_LIMIT + 1);
    localparam logic [3:0] QUIET_SATURATE = 4'(WINDOW_SHORT - RUN_LIMIT);

    logic              previous;
    logic              started;
    logic [2:0]        run_length;
    logic [3:0]        quiet_count;
    logic [2:0]        run_length_next;
    logic [WINDOW-2:0] change_history;
    logic [6:0]        changes;
    logic [5:0]        changes_recent;
    logic [6:0]        filled;
    logic              change;
    logic              full;

    // Extend or restart the current run
    always_comb begin
        if (started && early == previous)
            run_length_next = (run_length == RUN_SATURATE) ? run_length : run_length + 3'd1;
        else
            run_length_next = 3'd1;
    end

    assign change = started && early != previous;
    assign full   = filled == 7'(WINDOW);

    // A window of W decisions holds a run longer than RUN_LIMIT exactly when
    // one of its last W - RUN_LIMIT decisions was the seventh or later of its
    // run, so a count of decisions since the last such one is enough. A
    // window of W decisions holds W - 1 neighbouring pairs, so the change
    // count keeps W - 1 flags, adding the newest pair's and dropping the oldest.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            previous    <= 1'b0;
            started     <= 1'b0;
            run_length  <= 3'd0;
            quiet_count <= 4'd0;
        end else if (clear) begin
            previous    <= 1'b0;
            started     <= 1'b0;
            run_length  <= 3'd0;
            quiet_count <= 4'd0;
        end else if (sample) begin
            previous   <= early;
            started    <= 1'b1;
            run_length <= run_length_next;
            if (run_length_next > 3'(RUN_LIMIT))
                quiet_count <= 4'd0;
            else if (quiet_count != QUIET_SATURATE)
                quiet_count <= quiet_count + 4'd1;
        end
    end

    // Count changes over the present tracking gear's own decisions only, so
    // that an earlier gear's limit cycle cannot lend the window its changes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            change_history <= '0;
            changes        <= 7'd0;
            changes_recent <= 6'd0;
            filled         <= 7'd0;
        end else if (clear || !track || restart) begin
            change_history <= '0;
            changes        <= 7'd0;
            changes_recent <= 6'd0;
            filled         <= 7'd0;
        end else if (sample) begin
            change_history <= {change_history[WINDOW-3:0], change && filled != 7'd0};
            changes        <= changes + 7'(change && filled != 7'd0) - 7'(change_history[WINDOW-2]);
            changes_recent <= changes_recent + 6'(change && filled != 7'd0)
                              - 6'(change_history[SETTLE_WINDOW-2]);
            if (!full)
                filled <= filled + 7'd1;
        end
    end

    assign quiet_short = quiet_count >= QUIET_SATURATE;
    assign settled     = filled >= 7'(SETTLE_WINDOW) && changes_recent >= 6'(SETTLE_CHANGES);
    assign lock_ok     = full && changes >= 7'(LOCK_CHANGES);

endmodule
