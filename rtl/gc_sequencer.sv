// Loop sequencer

module gc_sequencer (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        en,
    input  logic [7:0]  bias_wait,
    input  logic [3:0]  prop_w_set,
    input  logic [1:0]  ki_set,
    input  logic        preset_load,
    input  logic [5:0]  preset_band,
    input  logic [7:0]  preset_fine,
    input  logic [2:0]  preset_gear,
    input  logic [17:0] preset_integral,
    input  logic        ndiv_changed,
    input  logic        quiet_short,
    input  logic        settled,
    input  logic        lock_ok,
    input  logic        slipped,
    input  logic        rail_high,
    input  logic        rail_low,
    input  logic        search_busy,
    input  logic        search_fine_stage,
    input  logic [5:0]  search_band,
    input  logic [7:0]  search_fine,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        search_start_band,
    output logic        search_start_fine,
    output logic [5:0]  search_band_start,
    output logic        search_abort,
    output logic        count_start,
    output logic [2:0]  state_code,
    output logic [5:0]  band,
    output logic [1:0]  gear,
    output logic [3:0]  prop_w,
    output logic [1:0]  ki_shift,
    output logic        track_restart,
    output logic        locked,
    output logic        cal_fail,
    output logic        range_limit,
    output logic        fast_charge,
    output logic        filter_clear,
    output logic        filter_load,
    output logic        filter_run,
    output logic        filter_track,
    output logic [7:0]  load_fine,
    output logic [17:0] load_integral
);

    typedef enum logic [2:0] {
        RESET       = 3'd0,
        BIAS_WAIT   = 3'd1,
        BAND_SEARCH = 3'd2,
        FINE_SEARCH = 3'd3,
        ACQUIRE     = 3'd4,
        TRACK       = 3'd5,
        HOLD        = 3'd6
    } state_t;

    localparam logic [5:0]  BAND_START   = 6'd32;
    localparam logic [5:0]  BAND_TOP     = 6'd63;
    localparam logic [1:0]  GEAR_LAST    = 2'd3;
    localparam logic [2:0]  PRESET_TRACK = 3'd4;
    localparam logic [5:0]  GEAR_DWELL   = 6'd16;
    localparam logic [5:0]  DWELL_MAX    = 6'd63;
    localparam logic [11:0] COUNT_LOW    = 12'd63;
    localparam logic [11:0] COUNT_HIGH   = 12'd65;
    localparam logic [8:0]  TIMEOUT_LAST = 9'd511;
    localparam logic [7:0]  REACH_LOW    = 8'd31;
    localparam logic [7:0]  REACH_HIGH   = 8'd224;
    localparam logic [5:0]  UNIT_LAST    = 6'd63;

    state_t     state;
    logic [7:0] wait_count;
    logic [5:0] wait_prescale;
    logic       waiting;
    logic       wait_done;
    logic       preset_held;
    logic       preset_take;
    logic [5:0] dwell;
    logic       count_ok;
    logic       timer_armed;
    logic [8:0] timer;

    logic       searching;
    logic       search_pending;
    logic       search_report;
    logic       count_seen;
    logic       count_good;
    logic       lock_ready;
    logic       timed_out;
    logic       end_rail;
    logic       searched_to_rail;
    logic [1:0] track_gear;
    logic       track_final;
    logic [1:0] gear_final;
    logic [1:0] gear_for_weight;
    logic [3:0] floor_weight;

    assign state_code = state;
    assign searching  = state == BAND_SEARCH || state == FINE_SEARCH;

    // A preset load during the start-up wait is held until the wait ends,
    // because the bias current has not settled before then. The PRESET
    // registers keep their values after a load, so a held load takes what
    // they hold when the wait ends, including a PRESET write made meanwhile.
    assign waiting     = state == RESET || state == BIAS_WAIT;
    // A bias_wait of 0 ends the wait at once, for a bias that has been running
    assign wait_done   = state == BIAS_WAIT
                         && (bias_wait == 8'd0 || (wait_prescale == UNIT_LAST && wait_count + 8'd1 >= bias_wait));
    assign preset_take = en && (waiting ? wait_done && (preset_held || preset_load) : preset_load);

    // The search reports on its own codes from the cycle after its start
    assign search_pending = search_start_band || search_start_fine;
    assign search_report  = searching && !search_pending && (search_busy || search_done || search_fail);

    // A done in the same cycle as a start belongs to an older window
    assign count_seen = state == TRACK && count_done && !count_start;
    assign count_good = count >= COUNT_LOW && count <= COUNT_HIGH;
    assign lock_ready = !locked && track_final && lock_ok
                        && (count_ok || (count_seen && count_good));
    assign timed_out  = timer_armed && timer == TIMEOUT_LAST;

    // A search that ends within 32 LSB of an end band's outer rail may have
    // left a target past the rail: its 256-cycle count resolves about 15 LSB
    // of the top band. ACQUIRE timing out after such a search means that
    // calibration cannot succeed.
    assign end_rail = (search_band == BAND_TOP && search_fine >= REACH_HIGH)
                      || (search_band == 6'd0 && search_fine <= REACH_LOW);

    // Tracking gears start at 1 LSB and Ki 1/32 LSB and halve both, each
    // down to its programmed value, once the gear's first 32 decisions
    // dither. A shift from the last acquisition gear's 2 LSB straight to an
    // eighth left integral errors that took hundreds of cycles and hundreds of
    // ps of phase to clear. The proportional cell runs at the first tracking
    // gear's weight in ACQUIRE too.
    always_comb begin
        if (prop_w_set[3])
            gear_for_weight = 2'd0;
        else if (prop_w_set[2])
            gear_for_weight = 2'd1;
        else if (prop_w_set[1])
            gear_for_weight = 2'd2;
        else
            gear_for_weight = 2'd3;
    end

    assign gear_final   = (ki_set > gear_for_weight) ? ki_set : gear_for_weight;
    // A gain written in lock can lower the last gear below the present one
    assign track_final  = track_gear >= gear_final;
    assign floor_weight = 4'd8 >> track_gear;
    assign prop_w       = (prop_w_set > floor_weight) ? prop_w_set : floor_weight;
    assign ki_shift     = (ki_set < track_gear) ? ki_set : track_gear;

    // Filter controls
    assign filter_load   = preset_take || search_report;
    assign filter_clear  = !en || (waiting && !filter_load);
    assign filter_run    = state == ACQUIRE || state == TRACK;
    assign filter_track  = state == TRACK;
    assign load_fine     = preset_take ? preset_fine : search_fine;
    assign load_integral = preset_take ? preset_integral : {search_fine, 10'd0};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state             <= RESET;
            band              <= BAND_START;
            gear              <= 2'd0;
            track_gear        <= 2'd0;
            track_restart     <= 1'b0;
            locked            <= 1'b0;
            cal_fail          <= 1'b0;
            range_limit       <= 1'b0;
            fast_charge       <= 1'b1;
            wait_count        <= 8'd0;
            wait_prescale     <= 6'd0;
            preset_held       <= 1'b0;
            dwell             <= 6'd0;
            count_ok          <= 1'b0;
            searched_to_rail  <= 1'b0;
            timer_armed       <= 1'b0;
            timer             <= 9'd0;
            search_start_band <= 1'b0;
            search_start_fine <= 1'b0;
            search_band_start <= BAND_START;
            search_abort      <= 1'b0;
            count_start       <= 1'b0;
        end else begin
            search_start_band <= 1'b0;
            search_start_fine <= 1'b0;
            search_abort      <= 1'b0;
            count_start       <= 1'b0;
            track_restart     <= 1'b0;
            if (timer_armed)
                timer <= timer + 9'd1;

            if (!en) begin
                state            <= RESET;
                band             <= BAND_START;
                gear             <= 2'd0;
                locked           <= 1'b0;
                cal_fail         <= 1'b0;
                range_limit      <= 1'b0;
                fast_charge      <= 1'b1;
                wait_count       <= 8'd0;
                wait_prescale    <= 6'd0;
                preset_held      <= 1'b0;
                dwell            <= 6'd0;
                timer_armed      <= 1'b0;
                searched_to_rail <= 1'b0;
                search_abort     <= 1'b1;
            end else if (preset_take) begin
                // Skip both searches and start in the chosen gear
                preset_held      <= 1'b0;
                fast_charge      <= 1'b0;
                band             <= preset_band;
                locked           <= 1'b0;
                cal_fail         <= 1'b0;
                range_limit      <= 1'b0;
                dwell            <= 6'd0;
                count_ok         <= 1'b0;
                timer_armed      <= 1'b1;
                timer            <= 9'd0;
                searched_to_rail <= 1'b0;
                search_abort     <= 1'b1;
                if (preset_gear >= PRESET_TRACK) begin
                    state         <= TRACK;
                    gear          <= GEAR_LAST;
                    track_gear    <= gear_final;
                    track_restart <= 1'b1;
                    count_start   <= 1'b1;
                end else begin
                    state      <= ACQUIRE;
                    gear       <= preset_gear[1:0];
                    track_gear <= 2'd0;
                end
            end else if (ndiv_changed && !waiting) begin
                state             <= BAND_SEARCH;
                locked            <= 1'b0;
                cal_fail          <= 1'b0;
                range_limit       <= 1'b0;
                timer_armed       <= 1'b0;
                search_start_band <= 1'b1;
            end else begin
                // Hold a load that arrives during the wait
                if (preset_load)
                    preset_held <= 1'b1;

                case (state)
                    RESET: begin
                        state         <= BIAS_WAIT;
                        fast_charge   <= 1'b1;
                        wait_count    <= 8'd0;
                        wait_prescale <= 6'd0;
                    end

                    // Count bias_wait units of 64 cycles
                    BIAS_WAIT: begin
                        wait_prescale <= wait_prescale + 6'd1;
                        // Open the bias filters' switches as the wait's last unit starts,
                        // so that the filters settle through that unit
                        if (wait_done || (wait_prescale == UNIT_LAST && {1'b0, wait_count} + 9'd2 >= {1'b0, bias_wait}))
                            fast_charge <= 1'b0;
                        if (wait_done) begin
                            state             <= BAND_SEARCH;
                            search_start_band <= 1'b1;
                        end else if (wait_prescale == UNIT_LAST) begin
                            wait_count <= wait_count + 8'd1;
                        end
                    end

                    BAND_SEARCH, FINE_SEARCH: begin
                        if (search_report) begin
                            band <= search_band;
                            if (search_fine_stage)
                                state <= FINE_SEARCH;
                            if (search_done) begin
                                // Every entry to ACQUIRE arms the timeout
                                state            <= ACQUIRE;
                                gear             <= 2'd0;
                                track_gear       <= 2'd0;
                                dwell            <= 6'd0;
                                timer_armed      <= 1'b1;
                                timer            <= 9'd0;
                                searched_to_rail <= end_rail;
                            end else if (search_fail) begin
                                state    <= HOLD;
                                cal_fail <= 1'b1;
                            end
                        end
                    end

                    ACQUIRE: begin
                        if (timed_out && searched_to_rail) begin
                            state       <= HOLD;
                            cal_fail    <= 1'b1;
                            timer_armed <= 1'b0;
                        end else if (timed_out) begin
                            state             <= BAND_SEARCH;
                            timer_armed       <= 1'b0;
                            search_start_band <= 1'b1;
                        end else if (dwell >= GEAR_DWELL && quiet_short) begin
                            // Shift once the gear has run its dwell and is quiet
                            dwell <= 6'd0;
                            if (gear == GEAR_LAST) begin
                                state         <= TRACK;
                                track_restart <= 1'b1;
                                count_ok      <= 1'b0;
                                count_start   <= 1'b1;
                                timer_armed   <= 1'b1;
                                timer         <= 9'd0;
                            end else begin
                                gear <= gear + 2'd1;
                            end
                        end else if (dwell != DWELL_MAX) begin
                            dwell <= dwell + 6'd1;
                        end
                    end

                    TRACK: begin
                        if (count_seen && count_good)
                            count_ok <= 1'b1;
                        if (count_seen)
                            count_start <= 1'b1;

                        if (locked && slipped) begin
                            // Loss of lock is armed only while locked
                            state            <= ACQUIRE;
                            gear             <= GEAR_LAST;
                            track_gear       <= 2'd0;
                            locked           <= 1'b0;
                            dwell            <= 6'd0;
                            timer_armed      <= 1'b1;
                            timer            <= 9'd0;
                            searched_to_rail <= 1'b0;
                        end else if (count_seen && !count_good) begin
                            state             <= BAND_SEARCH;
                            locked            <= 1'b0;
                            range_limit       <= 1'b0;
                            timer_armed       <= 1'b0;
                            search_start_band <= 1'b1;
                        end else if (rail_high || rail_low) begin
                            // Step the band toward the rail, or flag the end of the range
                            if (rail_high ? band == BAND_TOP : band == 6'd0) begin
                                range_limit <= 1'b1;
                            end else begin
                                state             <= FINE_SEARCH;
                                locked            <= 1'b0;
                                range_limit       <= 1'b0;
                                search_start_fine <= 1'b1;
                                search_band_start <= rail_high ? band + 6'd1 : band - 6'd1;
                            end
                        end else if (lock_ready) begin
                            locked      <= 1'b1;
                            timer_armed <= 1'b0;
                        end else if (timed_out) begin
                            state             <= BAND_SEARCH;
                            timer_armed       <= 1'b0;
                            search_start_band <= 1'b1;
                        end else if (!track_final && settled && !track_restart) begin
                            track_gear    <= track_gear + 2'd1;
                            track_restart <= 1'b1;
                        end
                    end

                    HOLD: state <= HOLD;

                    default: begin
                        state       <= RESET;
                        fast_charge <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
