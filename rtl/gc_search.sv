// Band and fine code search

module gc_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start_band,
    input  logic        start_fine,
    input  logic [5:0]  band_start,
    input  logic        abort,
    output logic        busy,
    output logic        fine_stage,
    output logic [5:0]  band,
    output logic [7:0]  fine,
    output logic        done,
    output logic        fail,
    output logic        meter_start,
    input  logic        meter_done,
    input  logic [11:0] meter_count
);

    localparam logic [11:0] TARGET     = 12'd256;
    localparam logic [5:0]  BAND_FIRST = 6'd32;
    localparam logic [7:0]  FINE_FIRST = 8'd128;
    localparam logic [5:0]  BAND_TOP   = 6'd63;
    localparam logic [11:0] ERROR_MAX  = 12'hFFF;

    typedef enum logic [1:0] {
        IDLE      = 2'd0,
        BAND      = 2'd1,
        FINE      = 2'd2,
        FINE_ZERO = 2'd3
    } stage_t;

    stage_t      stage;
    logic [7:0]  mask;
    logic [5:0]  best_band;
    logic [7:0]  best_fine;
    logic [11:0] best_error;
    logic        seen_at_or_above;
    logic        seen_at_or_below;
    logic        retried;

    logic        measured;
    logic        slow;
    logic        fast;
    logic [11:0] error;
    logic        nearer;
    logic [5:0]  band_kept;
    logic [7:0]  fine_kept;
    logic        miss_high;
    logic        miss_low;
    logic        can_retry;

    assign busy       = stage != IDLE;
    assign fine_stage = stage == FINE || stage == FINE_ZERO;

    // A done in the same cycle as a start belongs to an older window
    assign measured = busy && meter_done && !meter_start;

    // Compare the count with the reference count
    assign slow   = meter_count < TARGET;
    assign fast   = meter_count > TARGET;
    assign error  = slow ? TARGET - meter_count : meter_count - TARGET;
    assign nearer = error <= best_error;

    // Keep the measured code nearest the target, ties going to the later one
    assign band_kept = nearer ? band : best_band;
    assign fine_kept = nearer ? fine : best_fine;

    // Not bracketed: still slow at code 255, or still fast at code 0
    assign miss_high = stage == FINE && mask == 8'd1 && slow && !seen_at_or_above;
    assign miss_low  = stage == FINE_ZERO && fast;
    assign can_retry = !retried && (miss_high ? band != BAND_TOP : band != 6'd0);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            stage       <= IDLE;
            mask        <= 8'd0;
            band        <= BAND_FIRST;
            fine        <= FINE_FIRST;
            best_band   <= BAND_FIRST;
            best_fine   <= FINE_FIRST;
            best_error  <= ERROR_MAX;
            seen_at_or_above   <= 1'b0;
            seen_at_or_below   <= 1'b0;
            retried     <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            meter_start <= 1'b0;
        end else begin
            done        <= 1'b0;
            fail        <= 1'b0;
            meter_start <= 1'b0;

            if (abort) begin
                stage <= IDLE;
            end else if (start_band) begin
                // Six binary steps on band, fine at mid code
                stage       <= BAND;
                mask        <= 8'd32;
                band        <= BAND_FIRST;
                fine        <= FINE_FIRST;
                best_error  <= ERROR_MAX;
                retried     <= 1'b0;
                meter_start <= 1'b1;
            end else if (start_fine) begin
                stage       <= FINE;
                mask        <= 8'd128;
                band        <= band_start;
                fine        <= FINE_FIRST;
                best_error  <= ERROR_MAX;
                seen_at_or_above   <= 1'b0;
                seen_at_or_below   <= 1'b0;
                retried     <= 1'b0;
                meter_start <= 1'b1;
            end else if (measured) begin
                if (nearer) begin
                    best_band  <= band;
                    best_fine  <= fine;
                    best_error <= error;
                end

                case (stage)
                    BAND: begin
                        meter_start <= 1'b1;
                        if (mask != 8'd1) begin
                            // Drop the bit if too fast and try the next one down
                            band <= (slow ? band : band & ~mask[5:0]) | mask[6:1];
                            mask <= mask >> 1;
                        end else begin
                            stage      <= FINE;
                            mask       <= 8'd128;
                            band       <= band_kept;
                            fine       <= FINE_FIRST;
                            best_error <= ERROR_MAX;
                            seen_at_or_above  <= 1'b0;
                            seen_at_or_below  <= 1'b0;
                        end
                    end

                    FINE: begin
                        seen_at_or_above <= seen_at_or_above || !slow;
                        seen_at_or_below <= seen_at_or_below || !fast;
                        if (mask != 8'd1) begin
                            fine        <= (slow ? fine : fine & ~mask) | (mask >> 1);
                            mask        <= mask >> 1;
                            meter_start <= 1'b1;
                        end else if (miss_high) begin
                            if (can_retry) begin
                                retried     <= 1'b1;
                                mask        <= 8'd128;
                                band        <= band + 6'd1;
                                fine        <= FINE_FIRST;
                                best_error  <= ERROR_MAX;
                                seen_at_or_above   <= 1'b0;
                                seen_at_or_below   <= 1'b0;
                                meter_start <= 1'b1;
                            end else begin
                                stage <= IDLE;
                                fine  <= fine_kept;
                                fail  <= 1'b1;
                            end
                        end else if (!seen_at_or_below && fast) begin
                            // Fast at every step down to code 1, so measure code 0
                            stage       <= FINE_ZERO;
                            fine        <= 8'd0;
                            meter_start <= 1'b1;
                        end else begin
                            stage <= IDLE;
                            fine  <= fine_kept;
                            done  <= 1'b1;
                        end
                    end

                    FINE_ZERO: begin
                        if (!miss_low) begin
                            stage <= IDLE;
                            fine  <= fine_kept;
                            done  <= 1'b1;
                        end else if (can_retry) begin
                            stage       <= FINE;
                            retried     <= 1'b1;
                            mask        <= 8'd128;
                            band        <= band - 6'd1;
                            fine        <= FINE_FIRST;
                            best_error  <= ERROR_MAX;
                            seen_at_or_above   <= 1'b0;
                            seen_at_or_below   <= 1'b0;
                            meter_start <= 1'b1;
                        end else begin
                            stage <= IDLE;
                            fine  <= fine_kept;
                            fail  <= 1'b1;
                        end
                    end

                    default: stage <= IDLE;
                endcase
            end
        end
    end

endmodule
