// Loop filter with gears

module gc_pi_filter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic        clear,
    input  logic        load,
    input  logic        run,
    input  logic        track,
    input  logic [1:0]  gear,
    input  logic [1:0]  ki_track,
    input  logic [3:0]  prop_w,
    input  logic [7:0]  load_fine,
    input  logic [17:0] load_integral,
    output logic [7:0]  fine,
    output logic        prop_up,
    output logic [17:0] integral
);

    // Integral in LSB of fine, 8 integer and 10 fraction bits
    localparam logic [7:0]  FINE_START     = 8'd128;
    localparam logic [17:0] INTEGRAL_START = 18'(128 << 10);
    localparam logic [17:0] INTEGRAL_MAX   = 18'h3FFFF;
    // Tracking Ki is 1/32 LSB shifted down by ki_track, to 1/256 LSB
    localparam logic [17:0] KI_TRACK       = 18'd32;
    localparam logic [17:0] KI_GEAR0       = 18'd512;
    localparam logic [7:0]  KP_GEAR0       = 8'd16;

    logic [17:0] ki;
    logic [7:0]  kp;
    logic [9:0]  dither;
    logic [3:0]  weight_before;
    logic        reloaded;
    logic [18:0] handover;
    logic [18:0] integral_moved;
    logic [17:0] integral_base;

    // Next state for each decision, index 1 for early
    logic [17:0] integral_next [2];
    logic [7:0]  fine_next [2];
    logic [9:0]  dither_next [2];

    // Halve both gains at each gear
    assign ki = track ? (KI_TRACK >> ki_track) : (KI_GEAR0 >> gear);
    assign kp = KP_GEAR0 >> gear;

    // Hand a change of the proportional weight over to the integral. On for
    // half the cycles, the cell's mean moves by half the change in eighths of
    // an LSB, 64 integral units an eighth. A loaded or cleared integral is
    // taken as it is, whatever the weight of the gear it starts in.
    assign handover       = reloaded ? 19'd0 : {9'd0, weight_before, 6'd0} - {9'd0, prop_w, 6'd0};
    assign integral_moved = {1'b0, integral} + handover;
    always_comb begin
        if (handover[18] && integral_moved[18])
            integral_base = 18'd0;
        else if (!handover[18] && integral_moved[18])
            integral_base = INTEGRAL_MAX;
        else
            integral_base = integral_moved[17:0];
    end

    // Work out the next state for both decisions, so that early only picks
    // one of two ready values. early leaves the detector's retiming flop on
    // the falling reference edge and has under half a cycle to arrive.
    for (genvar decision = 0; decision < 2; decision++) begin : g_next
        logic [7:0]  coarse;
        logic [10:0] dither_sum;

        // Step the integral, clamped to 0 .. 255.999
        always_comb begin
            if (decision == 1)
                integral_next[decision] = (integral_base < ki) ? 18'd0 : integral_base - ki;
            else
                integral_next[decision] = (integral_base > INTEGRAL_MAX - ki) ? INTEGRAL_MAX : integral_base + ki;
        end

        assign coarse = integral_next[decision][17:10];

        // Dither the integral's fraction onto fine in tracking, first order. With
        // fine at the integer part alone, the on/off proportional cell had to make
        // up the fraction, and fractions near 0 or 1 gave runs far beyond 6.
        assign dither_sum = {1'b0, integral_next[decision][9:0]} + {1'b0, dither};
        assign dither_next[decision] = track ? dither_sum[9:0] : '0;

        // Add the proportional step in the gears, clamped to the code range
        always_comb begin
            if (track)
                fine_next[decision] = (dither_sum[10] && coarse != 8'd255) ? coarse + 8'd1 : coarse;
            else if (decision == 1)
                fine_next[decision] = (coarse < kp) ? 8'd0 : coarse - kp;
            else
                fine_next[decision] = (coarse > 8'd255 - kp) ? 8'd255 : coarse + kp;
        end
    end

    // Register fine and prop_up straight from early, which gives one cycle of
    // latency. The proportional cell runs in the gears too, so that the mean
    // frequency does not step when the loop shifts to tracking.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            fine     <= FINE_START;
            prop_up  <= 1'b0;
            integral <= INTEGRAL_START;
            dither   <= '0;
        end else if (clear) begin
            fine     <= FINE_START;
            prop_up  <= 1'b0;
            integral <= INTEGRAL_START;
            dither   <= '0;
        end else if (load) begin
            fine     <= load_fine;
            prop_up  <= 1'b0;
            integral <= load_integral;
            dither   <= '0;
        end else if (run) begin
            fine     <= fine_next[early];
            prop_up  <= !early;
            integral <= integral_next[early];
            dither   <= dither_next[early];
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            weight_before <= 4'd8;
            reloaded      <= 1'b1;
        end else begin
            weight_before <= prop_w;
            reloaded      <= clear || load;
        end
    end

endmodule
