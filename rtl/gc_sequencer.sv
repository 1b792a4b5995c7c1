// Start-up and gear sequencer

module gc_sequencer (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,
    input  logic [7:0] bias_wait,
    input  logic       preset_load,
    input  logic [5:0] preset_band,
    input  logic [2:0] preset_gear,
    input  logic       quiet_short,
    input  logic       quiet_long,
    input  logic       run_lost,
    output logic [5:0] band,
    output logic       locked,
    output logic [1:0] gear,
    output logic       filter_clear,
    output logic       filter_load,
    output logic       filter_run,
    output logic       filter_track
);

    // BAND_SEARCH and FINE_SEARCH are not built yet. After BIAS_WAIT the loop
    // enters ACQUIRE directly at band 32 and fine 128.
    typedef enum logic [2:0] {
        RESET     = 3'd0,
        BIAS_WAIT = 3'd1,
        ACQUIRE   = 3'd4,
        TRACK     = 3'd5
    } state_t;

    localparam logic [5:0] BAND_START   = 6'd32;
    localparam logic [1:0] GEAR_LAST    = 2'd3;
    localparam logic [2:0] PRESET_TRACK = 3'd4;
    localparam logic [5:0] GEAR_DWELL   = 6'd16;
    localparam logic [5:0] LOCK_DWELL   = 6'd32;
    localparam logic [5:0] DWELL_MAX    = 6'd63;

    state_t     state;
    logic [7:0] wait_count;
    logic [5:0] dwell;
    logic       start_preset;

    assign start_preset = en && preset_load;

    // Filter controls
    assign filter_clear = !en || ((state == RESET || state == BIAS_WAIT) && !preset_load);
    assign filter_load  = start_preset;
    assign filter_run   = (state == ACQUIRE || state == TRACK);
    assign filter_track = (state == TRACK);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state      <= RESET;
            band       <= BAND_START;
            locked     <= 1'b0;
            gear       <= 2'd0;
            wait_count <= 8'd0;
            dwell      <= 6'd0;
        end else if (!en) begin
            state      <= RESET;
            band       <= BAND_START;
            locked     <= 1'b0;
            gear       <= 2'd0;
            wait_count <= 8'd0;
            dwell      <= 6'd0;
        end else if (start_preset) begin
            // Skip BIAS_WAIT and start in the chosen gear
            band   <= preset_band;
            locked <= 1'b0;
            dwell  <= 6'd0;
            if (preset_gear >= PRESET_TRACK) begin
                state <= TRACK;
                gear  <= GEAR_LAST;
            end else begin
                state <= ACQUIRE;
                gear  <= preset_gear[1:0];
            end
        end else begin
            case (state)
                RESET: begin
                    state      <= BIAS_WAIT;
                    wait_count <= 8'd0;
                end

                BIAS_WAIT: begin
                    if (wait_count + 8'd1 >= bias_wait) begin
                        state <= ACQUIRE;
                        gear  <= 2'd0;
                        dwell <= 6'd0;
                    end else begin
                        wait_count <= wait_count + 8'd1;
                    end
                end

                ACQUIRE: begin
                    // Shift once the gear has run its dwell and is quiet
                    if (dwell >= GEAR_DWELL && quiet_short) begin
                        dwell <= 6'd0;
                        if (gear == GEAR_LAST)
                            state <= TRACK;
                        else
                            gear <= gear + 2'd1;
                    end else if (dwell != DWELL_MAX) begin
                        dwell <= dwell + 6'd1;
                    end
                end

                TRACK: begin
                    // Loss of lock is armed only while locked
                    if (locked && run_lost) begin
                        state  <= ACQUIRE;
                        gear   <= GEAR_LAST;
                        locked <= 1'b0;
                        dwell  <= 6'd0;
                    end else if (!locked && dwell >= LOCK_DWELL && quiet_long) begin
                        locked <= 1'b1;
                    end else if (dwell != DWELL_MAX) begin
                        dwell <= dwell + 6'd1;
                    end
                end

                default: state <= RESET;
            endcase
        end
    end

endmodule
