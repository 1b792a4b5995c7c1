// Co-simulation wrapper for gc_logic

`timescale 1ps / 1ps

// d_cosim lays its input and output vectors onto the ports in declaration
// order, inputs first. Scalar ports keep that order equal to the pin order
// of the subcircuit, and avoid the bit order of vector ports.
module gc_logic_cosim (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic en,
    input  logic early,
    input  logic fb,
    input  logic ndiv0, ndiv1, ndiv2, ndiv3, ndiv4,
    input  logic preset_load,
    input  logic preset_band0, preset_band1, preset_band2,
                 preset_band3, preset_band4, preset_band5,
    input  logic preset_fine0, preset_fine1, preset_fine2, preset_fine3,
                 preset_fine4, preset_fine5, preset_fine6, preset_fine7,
    input  logic preset_integral0, preset_integral1, preset_integral2, preset_integral3,
                 preset_integral4, preset_integral5, preset_integral6, preset_integral7,
                 preset_integral8, preset_integral9, preset_integral10, preset_integral11,
                 preset_integral12, preset_integral13, preset_integral14, preset_integral15,
                 preset_integral16, preset_integral17,
    input  logic preset_gear0, preset_gear1, preset_gear2,
    output logic band0, band1, band2, band3, band4, band5,
    output logic fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7,
    output logic prop_w0, prop_w1, prop_w2, prop_w3,
    output logic prop_up,
    output logic msel,
    output logic s0, s1,
    output logic locked,
    output logic cal_fail,
    output logic range_limit,
    output logic fast_charge
);

    localparam logic [4:0] ADDR_CONTROL         = 5'h00;
    localparam logic [4:0] ADDR_PRESET          = 5'h04;
    localparam logic [4:0] ADDR_PRESET_INTEGRAL = 5'h08;
    localparam logic [4:0] ADDR_COMMAND         = 5'h0C;
    localparam logic [2:0] GEAR_TRACK           = 3'd4;
    localparam logic [2:0] GEAR_LOCKED          = 3'd5;
    localparam logic [2:0] STATE_TRACK          = 3'd5;

    typedef enum logic [2:0] {
        NEXT_READ,
        NEXT_CONTROL,
        NEXT_PRESET,
        NEXT_INTEGRAL,
        NEXT_COMMAND,
        NEXT_RELEASE
    } next_t;

    logic        rst_sync_n;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [4:0]  paddr;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [4:0]  ndiv;
    logic [5:0]  preset_band;
    logic [7:0]  preset_fine;
    logic [17:0] preset_integral;
    logic [2:0]  preset_gear;
    logic [5:0]  band;
    logic [7:0]  fine;
    logic [3:0]  prop_w;
    logic [1:0]  s;
    next_t       next;
    logic        boundary;
    logic [2:0]  gear_written;
    logic        lock_set;
    logic        lock_held;
    logic [1:0]  track_edges;

    assign ndiv            = {ndiv4, ndiv3, ndiv2, ndiv1, ndiv0};
    assign preset_band     = {preset_band5, preset_band4, preset_band3,
                              preset_band2, preset_band1, preset_band0};
    assign preset_fine     = {preset_fine7, preset_fine6, preset_fine5, preset_fine4,
                              preset_fine3, preset_fine2, preset_fine1, preset_fine0};
    assign preset_integral = {preset_integral17, preset_integral16, preset_integral15, preset_integral14,
                              preset_integral13, preset_integral12, preset_integral11, preset_integral10,
                              preset_integral9, preset_integral8, preset_integral7, preset_integral6,
                              preset_integral5, preset_integral4, preset_integral3, preset_integral2,
                              preset_integral1, preset_integral0};
    assign preset_gear     = {preset_gear2, preset_gear1, preset_gear0};

    assign {band5, band4, band3, band2, band1, band0} = band;
    assign {fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0} = fine;
    assign {prop_w3, prop_w2, prop_w1, prop_w0} = prop_w;
    assign {s1, s0} = s;

    // Release the bus master on the same edge as the logic
    gc_reset_sync u_reset_sync (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // A write may start when the bus is idle or a write is in its access phase
    assign boundary = !psel || penable;

    // Read CONTROL out of reset and write it back with the pins' ndiv and a
    // bias_wait of 0, so that the gains keep their reset values and a load is
    // not held, because the decks start the bias at its operating point. Then write PRESET,
    // PRESET_INTEGRAL and COMMAND.load each time preset_load is seen high. A
    // pin that falls part way through drops the rest of the sequence.
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            psel    <= 1'b0;
            penable <= 1'b0;
            pwrite  <= 1'b0;
            paddr   <= ADDR_CONTROL;
            pwdata  <= 32'd0;
            next    <= NEXT_READ;
        end else if (!boundary) begin
            penable <= 1'b1;
        end else begin
            psel    <= 1'b0;
            penable <= 1'b0;
            case (next)
                NEXT_READ: begin
                    psel   <= 1'b1;
                    pwrite <= 1'b0;
                    paddr  <= ADDR_CONTROL;
                    next   <= NEXT_CONTROL;
                end
                NEXT_CONTROL: begin
                    psel   <= 1'b1;
                    pwrite <= 1'b1;
                    paddr  <= ADDR_CONTROL;
                    pwdata <= {prdata[31:24], 8'd0, prdata[15:5], ndiv};
                    next   <= NEXT_PRESET;
                end
                NEXT_PRESET: begin
                    if (preset_load) begin
                        psel   <= 1'b1;
                        pwrite <= 1'b1;
                        paddr  <= ADDR_PRESET;
                        pwdata <= {13'd0, gear_written, preset_fine, 2'd0, preset_band};
                        next   <= NEXT_INTEGRAL;
                    end
                end
                NEXT_INTEGRAL: begin
                    if (preset_load) begin
                        psel   <= 1'b1;
                        pwrite <= 1'b1;
                        paddr  <= ADDR_PRESET_INTEGRAL;
                        pwdata <= {14'd0, preset_integral};
                        next   <= NEXT_COMMAND;
                    end else begin
                        next <= NEXT_PRESET;
                    end
                end
                NEXT_COMMAND: begin
                    if (preset_load) begin
                        psel   <= 1'b1;
                        pwrite <= 1'b1;
                        paddr  <= ADDR_COMMAND;
                        pwdata <= 32'd1;
                        next   <= NEXT_RELEASE;
                    end else begin
                        next <= NEXT_PRESET;
                    end
                end
                default: begin
                    if (!preset_load)
                        next <= NEXT_PRESET;
                end
            endcase
        end
    end

    // Gear 5 on the pins is TRACK, started in lock: the bench's own start
    // state, as .ic is on the analog nodes. Once the preset has put the
    // sequencer in TRACK, its lock flag is set and its timeout stopped
    // between two reference edges, and the logic keeps them from there.
    // The flag waits for the third edge in TRACK, because the feedback count
    // reaches the slip watch through two flops: the fb edges of the gap
    // between the start-up burst and the regular reference would otherwise
    // read as slips against the count taken at lock.
    assign gear_written = (preset_gear == GEAR_LOCKED) ? GEAR_TRACK : preset_gear;

    always @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n)
            track_edges <= 2'd0;
        else if (u_logic.u_sequencer.state_code != STATE_TRACK)
            track_edges <= 2'd0;
        else if (track_edges != 2'd3)
            track_edges <= track_edges + 2'd1;
    end

    always @(negedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            lock_set = 1'b0;
            lock_held = 1'b0;
        end else if (lock_set && !lock_held) begin
            release u_logic.u_sequencer.locked;
            release u_logic.u_sequencer.timer_armed;
            lock_held = 1'b1;
        end else if (!lock_set && preset_gear == GEAR_LOCKED && track_edges == 2'd3) begin
            force u_logic.u_sequencer.locked = 1'b1;
            force u_logic.u_sequencer.timer_armed = 1'b0;
            lock_set = 1'b1;
        end
    end

    gc_logic u_logic (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .en          (en),
        .early       (early),
        .fb          (fb),
        .band        (band),
        .fine        (fine),
        .prop_w      (prop_w),
        .prop_up     (prop_up),
        .msel        (msel),
        .s           (s),
        .locked      (locked),
        .cal_fail    (cal_fail),
        .range_limit (range_limit),
        .fast_charge (fast_charge),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr)
    );

endmodule
