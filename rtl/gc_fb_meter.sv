// Feedback count windows

module gc_fb_meter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [11:0] fb_count,
    input  logic        start_search,
    input  logic        start_lock,
    output logic        done_search,
    output logic        done_lock,
    output logic [11:0] count
);

    localparam logic [8:0] SETTLE_CYCLES = 9'd16;
    localparam logic [8:0] SEARCH_WINDOW = 9'd256;
    localparam logic [8:0] LOCK_WINDOW   = 9'd64;

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SETTLE = 2'd1,
        COUNT  = 2'd2
    } phase_t;

    phase_t      phase;
    logic        search;
    logic [8:0]  timer;
    logic [11:0] first;

    // A search window settles first; a start always restarts the meter
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            search      <= 1'b0;
            timer       <= 9'd0;
            first       <= 12'd0;
            count       <= 12'd0;
            done_search <= 1'b0;
            done_lock   <= 1'b0;
        end else begin
            done_search <= 1'b0;
            done_lock   <= 1'b0;
            if (start_search) begin
                phase  <= SETTLE;
                search <= 1'b1;
                timer  <= SETTLE_CYCLES - 9'd1;
            end else if (start_lock) begin
                phase  <= COUNT;
                search <= 1'b0;
                timer  <= LOCK_WINDOW - 9'd1;
                first  <= fb_count;
            end else begin
                case (phase)
                    SETTLE: begin
                        if (timer == 9'd0) begin
                            phase <= COUNT;
                            timer <= SEARCH_WINDOW - 9'd1;
                            first <= fb_count;
                        end else begin
                            timer <= timer - 9'd1;
                        end
                    end

                    COUNT: begin
                        if (timer == 9'd0) begin
                            phase       <= IDLE;
                            count       <= fb_count - first;
                            done_search <= search;
                            done_lock   <= !search;
                        end else begin
                            timer <= timer - 9'd1;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
